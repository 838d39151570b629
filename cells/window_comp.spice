.subckt window_comp vdd vdd_logic vss vbn vctrl vth_lo vth_hi drift_lo drift_hi

* 8 uA from the tail line
xqb cqb vbn eb vss npn13G2 Nx=1
xrb eb vss vss rppd w=0.5u l=72u ; lower vbe at 8 uA leaves 0.3 V on 38 kohm
xcqb pbw vcw cqb vss sg13_hv_nmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xpbw pbw pbw vdd vdd sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpnb nbw pbw vdd vdd sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xnbw nbw nbw vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* cascode gate
* qb's collector is held a vgs below vcw because pbw sits near vdd until qb conducts. The divider
* draws its 6 uA whenever vdd is up, since a switch on a bias output would close too late.
xrwa vdd vcw vss rhigh w=0.5u l=30u
xrwb vcw vss vss rhigh w=0.5u l=106u ; 0.78 of vdd

* high comparator, nmos pair near 1.7 V
xht th nbw vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xha hda vctrl th vss sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xhb hdb vth_hi th vss sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xhla hda hda vdd vdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xhlb hdb hdb vdd vdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xhca hda hdb vdd vdd sg13_hv_pmos w=2.5u l=2u as=0.85p ad=0.85p ps=5.68u pd=5.68u ; 1.25 times the diode sets 20 mV hysteresis
xhcb hdb hda vdd vdd sg13_hv_pmos w=2.5u l=2u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xhoa hmd hda vdd vdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xhob hon hdb vdd vdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xhmd hmd hmd vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhmo hon hmd vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhi_p drift_hi hon vdd_logic vdd_logic sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xhi_n drift_hi hon vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* low comparator, pmos pair near 0.7 V
xlt tl pbw vdd vdd sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xla lda vctrl tl tl sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xlb ldb vth_lo tl tl sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xlla lda lda vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xllb ldb ldb vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlca lda ldb vss vss sg13_hv_nmos w=1.15u l=2u as=0.39p ad=0.39p ps=2.98u pd=2.98u ; 1.15 times the diode sets 20 mV hysteresis
xlcb ldb lda vss vss sg13_hv_nmos w=1.15u l=2u as=0.39p ad=0.39p ps=2.98u pd=2.98u
xloa lmd ldb vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlob lon lda vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlmd lmd lmd vdd vdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlmo lon lmd vdd vdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlo_p drift_lo lon vdd_logic vdd_logic sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlo_n drift_lo lon vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends window_comp
