.subckt preset_ref vdd vdd_logic vss vbn vth_hi vpreset preset_dn preset_up vtarget

* level shift of the two bits
xdinv_p dnb preset_dn vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdinv_n dnb preset_dn vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdls_n1 dn_hb preset_dn vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdls_n2 dn_h dnb vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdls_p1 dn_hb dn_h vdd vdd sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak against the 1.2 V pull-down
xdls_p2 dn_h dn_hb vdd vdd sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xuinv_p upb preset_up vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xuinv_n upb preset_up vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xuls_n1 up_hb preset_up vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xuls_n2 up_h upb vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xuls_p1 up_hb up_h vdd vdd sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xuls_p2 up_h up_hb vdd vdd sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* buffer enable, either bit
xen_p1 en_s dn_h vdd vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xen_p2 en_hb up_h en_s vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xen_n1 en_hb dn_h vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xen_n2 en_hb up_h vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xeninv_p en_h en_hb vdd vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xeninv_n en_h en_hb vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* vpreset straight through with neither bit set
xbyp_n vpreset en_hb vtarget vss sg13_hv_nmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbyp_p vpreset en_h vtarget vdd sg13_hv_pmos w=20u l=0.45u as=6.8p ad=6.8p ps=40.68u pd=40.68u

* every unit's collector sits under a cascode from vth_hi, because a diode load left near vdd while off
* gave up to 2.46 V vce at turn-on, over the npn13G2 card's 1.6 V

* buffer bias, a tail unit on vbn mirrored into the nmos tail
xbpass vbn en_h bb vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries base current only
xboff bb en_hb vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcb pb vth_hi cb vss sg13_hv_nmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xqb cb bb eb vss npn13G2 Nx=1
xreb eb vss vss rppd w=1u l=8u ; about 110 uA
xpbd pb pb vdd vdd sg13_hv_pmos w=50u l=1u ng=5 as=17p ad=17p ps=100.68u pd=100.68u ; about 0.35 V overdrive at a unit
xpboff pb en_h vdd vdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpbm nbd pb vdd vdd sg13_hv_pmos w=50u l=1u ng=5 as=17p ad=17p ps=100.68u pd=100.68u
xnbd nbd nbd vss vss sg13_hv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xnboff nbd en_hb vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* buffer, the filter's load sets its dominant pole
xtail tail nbd vss vss sg13_hv_nmos w=15u l=1u ng=3 as=5.1p ad=5.1p ps=30.68u pd=30.68u ; three times the diode
xtoff tail en_h vdd vdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds the pair off, and the tail defined
xinp dl vpreset tail vss sg13_hv_nmos w=40u l=1u ng=4 as=13.6p ad=13.6p ps=80.68u pd=80.68u ; wide for gm, so the units' mismatch costs a few mV
xinm vtarget fb tail vss sg13_hv_nmos w=40u l=1u ng=4 as=13.6p ad=13.6p ps=80.68u pd=80.68u
xld dl dl vdd vdd sg13_hv_pmos w=50u l=1u ng=5 as=17p ad=17p ps=100.68u pd=100.68u ; headroom for vpreset + 0.25 V at 2.375 V
xlo vtarget dl vdd vdd sg13_hv_pmos w=50u l=1u ng=5 as=17p ad=17p ps=100.68u pd=100.68u

* offset, a tail unit's current through a resistor
* each bit draws an equal unit out of vtarget or into it, so the buffer carries only their mismatch
xroff vtarget fb vss rppd w=1u l=8.5u ; a little over the emitter resistor, for 0.25 V with the buffer's error

* down, a unit mirrored into fb and one drawn out of vtarget
xdpass vbn dn_h bd vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries base current only
xdoff bd dn_hb vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcd pd vth_hi cd vss sg13_hv_nmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xqd cd bd ed vss npn13G2 Nx=1
xred ed vss vss rppd w=1u l=8u
xpdd pd pd vdd vdd sg13_hv_pmos w=100u l=2u ng=10 as=34p ad=34p ps=200.68u pd=200.68u ; long, since its copy into fb sees 0.4 V more vsd
xpdoff pd dn_h vdd vdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpdm fb pd vdd vdd sg13_hv_pmos w=100u l=2u ng=10 as=34p ad=34p ps=200.68u pd=200.68u
xcdo vtarget vth_hi cdo vss sg13_hv_nmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xqdo cdo bd edo vss npn13G2 Nx=1
xredo edo vss vss rppd w=1u l=8u

* up, a unit drawn out of fb and one mirrored into vtarget
xupass vbn up_h bu vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries base current only
xuoff bu up_hb vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcu fb vth_hi cu vss sg13_hv_nmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xqu cu bu eu vss npn13G2 Nx=1
xreu eu vss vss rppd w=1u l=8u
xcuo pu vth_hi cuo vss sg13_hv_nmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xquo cuo bu euo vss npn13G2 Nx=1
xreuo euo vss vss rppd w=1u l=8u
xpud pu pu vdd vdd sg13_hv_pmos w=100u l=2u ng=10 as=34p ad=34p ps=200.68u pd=200.68u
xpuoff pu up_h vdd vdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpum vtarget pu vdd vdd sg13_hv_pmos w=100u l=2u ng=10 as=34p ad=34p ps=200.68u pd=200.68u
.ends preset_ref
