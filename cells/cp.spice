.subckt cp vdd vdd_logic vss iptat up dn en code0 code1 vcp

* switch drive at 1.2 V
* both steering pairs are driven by the same inverter chain, so an up edge and a dn edge
* hand the current over at the same instant
xui0_p upb up vdd_logic vdd_logic sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; about 8 fF on the pfd
xui0_n upb up vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xui1_p upp upb vdd_logic vdd_logic sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u ; 100 fF of switch gate
xui1_n upp upb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; weak pull-down, a gate falls slower than its partner rises
xui2_p upn upp vdd_logic vdd_logic sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xui2_n upn upp vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdi0_p dnb dn vdd_logic vdd_logic sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdi0_n dnb dn vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdi1_p dnp dnb vdd_logic vdd_logic sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xdi1_n dnp dnb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdi2_p dnn dnp vdd_logic vdd_logic sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xdi2_n dnn dnp vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

xeninv_p enb en vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xeninv_n enb en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xc0n_p c0n code0 vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc0n_n c0n code0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xc1n_p c1n code1 vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc1n_n c1n code1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* static level shifters
xls0_n1 c0h_n code0 vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xls0_n2 c0h_p c0n vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xls0_p1 c0h_n c0h_p vdd vdd sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xls0_p2 c0h_p c0h_n vdd vdd sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u

xls1_n1 c1h_n code1 vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xls1_n2 c1h_p c1n vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xls1_p1 c1h_n c1h_p vdd vdd sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xls1_p2 c1h_p c1h_n vdd vdd sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u

xlse_n1 enh_n en vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlse_n2 enh_p enb vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlse_p1 enh_n enh_p vdd vdd sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlse_p2 enh_p enh_n vdd vdd sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* vbe over r
xpc qc iptat vdd vdd sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u ; iptat into the vbe diode
xqc1 qc qb vss vss npn13G2 Nx=1
xqc2 ictat qc qb vss npn13G2 Nx=1
xrc qb vss vss rppd w=1u l=113u ; 26 uA at 27 C
xcc qc vss cap_cmim w=10u l=10u ; 0.15 pF damps the loop, which rings slightly without it
xpct ictat ictat vdd vdd sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u

* code-scaled reference, a quarter of icp
* icp is 112, 133, 157 and 178 uA for codes 0 to 3 at tt and 27 C, steps of about 1.18
* around the 133 uA that puts the loop at 2 MHz with the ring gain at the typical lock point
* 65% of each mirror is iptat and the rest the vbe current, so icp rises about 1.3
* times from -40 to 125 C, against the ring's lock-point gain falling to 0.76 to 0.8 times
xpin iptat iptat vdd vdd sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u ; same unit as the bias block mirror
xpr0 nref iptat vdd vdd sg13_hv_pmos w=14.27u l=2u as=4.85p ad=4.85p ps=29.22u pd=29.22u
xpr0c nref ictat vdd vdd sg13_hv_pmos w=7.69u l=2u as=2.61p ad=2.61p ps=16.06u pd=16.06u
xpr1 pc0 iptat vdd vdd sg13_hv_pmos w=2.63u l=2u as=0.89p ad=0.89p ps=5.94u pd=5.94u
xpr1c pc0 ictat vdd vdd sg13_hv_pmos w=1.42u l=2u as=0.48p ad=0.48p ps=3.52u pd=3.52u
xsw0 nref c0h_n pc0 vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpr2 pc1 iptat vdd vdd sg13_hv_pmos w=5.74u l=2u as=1.95p ad=1.95p ps=12.16u pd=12.16u
xpr2c pc1 ictat vdd vdd sg13_hv_pmos w=3.09u l=2u as=1.05p ad=1.05p ps=6.86u pd=6.86u
xsw1 nref c1h_n pc1 vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* pmos cascode bias
xpcn vcn iptat vdd vdd sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u
xncn vcn vcn vss vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xncp vcpb vcn vss vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpcp vcpb vcpb vdd vdd sg13_hv_pmos w=3.5u l=1u as=1.19p ad=1.19p ps=7.68u pd=7.68u

* nmos reference
* a steering switch held on at 1.2 V sits above every mirror, so each sink sees the drain
* voltage of its reference and the on switch cascodes it
xnr nsr nref vss vss sg13_hv_nmos w=40u l=1u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xnrs nref vdd_logic nsr vss sg13_hv_nmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; a quarter of a steering switch

* pmos source, always on, referred through a second nmos copy
xnx nsx nref vss vss sg13_hv_nmos w=40u l=1u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xnxs pref vdd_logic nsx vss sg13_hv_nmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xpr psr pref vdd vdd sg13_hv_pmos w=80u l=1u as=27.2p ad=27.2p ps=160.68u pd=160.68u
xprc pref vcpb psr vdd sg13_hv_pmos w=80u l=0.5u as=27.2p ad=27.2p ps=160.68u pd=160.68u
xpo pso pref vdd vdd sg13_hv_pmos w=320u l=1u ng=4 as=108.8p ad=108.8p ps=642.72u pd=642.72u ; icp into vcp
xpoc vo vcpb pso vdd sg13_hv_pmos w=320u l=0.5u ng=4 as=108.8p ad=108.8p ps=642.72u pd=642.72u

* two nmos sinks of icp
* the dn sink cancels the source while dn is low, and the up sink adds a second icp while up
* is high, so up sinks icp, dn sources icp and both together net zero
xna nsa nref vss vss sg13_hv_nmos w=160.72u l=1u ng=4 as=54.64p ad=54.64p ps=324.16u pd=324.16u ; 4x the reference, 0.45 % up to match the source
xsao vo dnn nsa vss sg13_hv_nmos w=40u l=0.45u as=13.6p ad=13.6p ps=80.68u pd=80.68u ; wide, so a 1.2 V gate leaves 0.3 V on the mirror
xsad vrep dnp nsa vss sg13_hv_nmos w=40u l=0.45u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xnb nsb nref vss vss sg13_hv_nmos w=160.72u l=1u ng=4 as=54.64p ad=54.64p ps=324.16u pd=324.16u
xsbo vo upp nsb vss sg13_hv_nmos w=40u l=0.45u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xsbd vrep upn nsb vss sg13_hv_nmos w=40u l=0.45u as=13.6p ad=13.6p ps=80.68u pd=80.68u

* dummy drains follow vcp
* the dummy and output switches then split the current alike during each handover, so up and
* dn carry the same edge charge
xbt bt vcn vss vss sg13_hv_nmos w=4u l=1u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u ; 50 uA tail
xba ba vrep bt vss sg13_hv_nmos w=40u l=1u as=13.6p ad=13.6p ps=80.68u pd=80.68u ; weak inversion keeps the tail alive at 0.7 V
xbb bb vcp bt vss sg13_hv_nmos w=40u l=1u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xbpa ba ba vdd vdd sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbpb bb ba vdd vdd sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbcc bb vdd cap_cmim w=58u l=58u ; 5 pF dominant pole
xbo vrep bb vdd vdd sg13_hv_pmos w=80u l=0.45u ng=2 as=27.2p ad=27.2p ps=161.36u pd=161.36u ; sources up to two sinks
xbl vrep vcn vss vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 25 uA floor
xbc vrep vss cap_cmim w=58u l=58u ; 5 pF holds vrep through a handover

* tri-state
* the sources stay on in standby and only the output switch opens, so waking up never starts
* the sinks ahead of the source
xton vcp enh_p vo vss sg13_hv_nmos w=20u l=0.45u as=6.8p ad=6.8p ps=40.68u pd=40.68u ; 30 mV drop at icp
xtop vcp enh_n vo vdd sg13_hv_pmos w=40u l=0.45u as=13.6p ad=13.6p ps=80.68u pd=80.68u
.ends cp
