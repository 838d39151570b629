.subckt bias vdd vdd_logic vss en vbn iptat vpreset vth_lo vth_hi

* enable level shift
xeninv_p enb en vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xeninv_n enb en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xls_n1 off en vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xls_n2 on enb vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xls_p1 off on vdd vdd sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak against the 1.2 V pull-down
xls_p2 on off vdd vdd sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* power down
xpd_pg pg on vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpd_vrg vrg on vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpd_n1 n1 off vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpd_nb nb off vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpd_ns ns off vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpd_vbc vbc off vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpd_vbn vbn off vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpd_vp vpreset off vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ptat core
xm1 pg pg vdd vdd sg13_hv_pmos w=10u l=2u m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; 25 uA unit pair
xm2 n1 pg vdd vdd sg13_hv_pmos w=10u l=2u m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xq1 n1 n1 vss vss npn13G2 Nx=1
xq2a c2 n1 e2 vss npn13G2 Nx=1 ; eight instances, area 8
xq2b c2 n1 e2 vss npn13G2 Nx=1
xq2c c2 n1 e2 vss npn13G2 Nx=1
xq2d c2 n1 e2 vss npn13G2 Nx=1
xq2e c2 n1 e2 vss npn13G2 Nx=1
xq2f c2 n1 e2 vss npn13G2 Nx=1
xq2g c2 n1 e2 vss npn13G2 Nx=1
xq2h c2 n1 e2 vss npn13G2 Nx=1
xrptat e2 vss vss rppd w=1u l=8.45u ; kT/q ln8 over this sets 25 uA

* collector clamps
* pg and cbf sit near vdd until their currents flow. q2 therefore takes its collector through a
* cascode that holds it near vcm, and xcl_b keeps dbf conducting before the follower does.
xcl_f vcl off vdd vdd sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; about 12 uA, none in power-down
xcl_n vcl vcl vcm vss sg13_hv_nmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xcl_b cbf vcl vcm vss sg13_hv_nmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xcl_r vcm cla vss rppd w=1u l=46u ; 12 kohm puts vcm about 0.3 V over a vbe
xcl_q cla cla vss vss npn13G2 Nx=1
xcq2 pg vcl c2 vss sg13_hv_nmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u ; same current density as xcl_n

* ptat core start-up
* the kicks on pg and vrg are released by a small copy of the current they start, which responds
* within a nanosecond, and a detector on the settled node holds them off afterwards
xsu_wk ns off vdd vdd sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; about 12 uA, none in power-down
xsu_det ns nb vss vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsu_sen sd pg vdd vdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; a fifth of the core unit
xsu_sd sd sd vss vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsu_dr ns sd vss vss sg13_hv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; releases at about a third of the core current
xsu_kick pg ns ks vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsu_kr ks vss vss rppd w=1u l=31u ; 8 kohm sets the kick alike at every corner

* v/r amplifier start-up
xsu_rw nsr off vdd vdd sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; about 12 uA, none in power-down
xsu_rd nsr vth_hi vss vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsu_rsen sr vrg vdd vdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; a tenth of xmvr
xsu_rsd sr sr vss vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsu_rr nsr sr vss vss sg13_hv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; releases at about a third of the v/r current
xsu_rk vrg nsr rks vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsu_rkr rks vss vss rppd w=1u l=15u ; 4 kohm, the amplifier's tail alone slews vrg at 10 V/us
xpd_nsr nsr off vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* tail reference start-up
xsu_bw nsb off vdd vdd sg13_hv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; about 6 uA, none in power-down
xsu_bd nsb vbn vss vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; clears once vbn passes about 0.7 V
xsu_bip bon nsb vdd vdd sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsu_bin bon nsb vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsu_bk vbc bon vdd vdd sg13_hv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; about 1 mA, the reference alone takes 50 ns to charge vbc
xpd_nsb nsb off vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* nmos bias and iptat sink
xm3 nb pg vdd vdd sg13_hv_pmos w=10u l=2u m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmnd nb nb vss vss sg13_hv_nmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmni iptat nb vss vss sg13_hv_nmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* bandgap
xm4 vbg pg vdd vdd sg13_hv_pmos w=10u l=2u m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xr2 vbg x3 vss rppd w=1u l=45.1u ; ratio to rptat nulls the slope
xq3 x3 x3 vss vss npn13G2 Nx=1

* ctat input for the preset amplifier
xm5 vinp pg vdd vdd sg13_hv_pmos w=10u l=2u m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xq4 vinp vinp vss vss npn13G2 Nx=1

* v/r amplifier
xa1t t1 nb vss vss sg13_hv_nmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xa1a da1 vr t1 vss sg13_hv_nmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xa1b vrg vbg t1 vss sg13_hv_nmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xa1pa da1 da1 vdd vdd sg13_hv_pmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xa1pb vrg da1 vdd vdd sg13_hv_pmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xa1c vdd vrg cap_cmim w=26u l=26u ; 1 pF dominant pole

* v/r current and its copies
xmvr vr vrg vdd vdd sg13_hv_pmos w=10u l=2u m=4 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; vbg over ra, about 47 uA
xra1 vr ra1 vss rppd w=1u l=8u
xra2 ra1 ra2 vss rppd w=1u l=8u
xra3 ra2 ra3 vss rppd w=1u l=8u
xra4 ra3 ra4 vss rppd w=1u l=8u
xra5 ra4 ra5 vss rppd w=1u l=8u
xra6 ra5 ra6 vss rppd w=1u l=8u
xra7 ra6 ra7 vss rppd w=1u l=8u
xra8 ra7 ra8 vss rppd w=1u l=8u
xra9 ra8 ra9 vss rppd w=1u l=8u
xra10 ra9 ra10 vss rppd w=1u l=8u
xra11 ra10 vss vss rppd w=1u l=3.3u ; trims 0.1 V a unit in the threshold string

xmth vth_hi vrg vdd vdd sg13_hv_pmos w=10u l=2u m=4 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; same current, 0.1 V a unit
xrt1 vth_hi rt1 vss rppd w=1u l=8u
xrt2 rt1 rt2 vss rppd w=1u l=8u
xrt3 rt2 rt3 vss rppd w=1u l=8u
xrt4 rt3 rt4 vss rppd w=1u l=8u
xrt5 rt4 rt5 vss rppd w=1u l=8u
xrt6 rt5 rt6 vss rppd w=1u l=8u
xrt7 rt6 rt7 vss rppd w=1u l=8u
xrt8 rt7 rt8 vss rppd w=1u l=8u
xrt9 rt8 rt9 vss rppd w=1u l=8u
xrt10 rt9 vth_lo vss rppd w=1u l=8u
xrt11 vth_lo rt11 vss rppd w=1u l=8u
xrt12 rt11 rt12 vss rppd w=1u l=8u
xrt13 rt12 rt13 vss rppd w=1u l=8u
xrt14 rt13 rt14 vss rppd w=1u l=8u
xrt15 rt14 rt15 vss rppd w=1u l=8u
xrt16 rt15 rt16 vss rppd w=1u l=8u
xrt17 rt16 vss vss rppd w=1u l=8u

* tail reference with base current helper
* the follower supplies the base current of every tail, so the reference collector carries the
* whole mirror current whatever the number of tails on vbn
xmbn vbc vrg vdd vdd sg13_hv_pmos w=10.7u l=2u m=16 as=3.64p ad=3.64p ps=22.08u pd=22.08u ; 200 uA
xqbn cbn vbn ebn vss npn13G2 Nx=1
xdbn vbc vbc cbn vss npn13G2 Nx=1 ; one vbe off the collector, which vbc drives up ahead of vbn
xrbn ebn vss vss rppd w=1u l=4u
xqbf cbf vbc vbn vss npn13G2 Nx=1
xdbf vdd vdd cbf vss npn13G2 Nx=1 ; one vbe off the follower, which had 1.54 V at fast
xmbf vbn nb vss vss sg13_hv_nmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; 25 uA floor for the follower
xcbc vbc vss cap_cmim w=58u l=58u ; 5 pF dominant pole, vbn carries a few pF of tails

* preset amplifier
xa2t t2 pg vdd vdd sg13_hv_pmos w=10u l=2u m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xa2a da2 fb t2 t2 sg13_hv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xa2b o1 vinp t2 t2 sg13_hv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xa2na da2 da2 vss vss sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xa2nb o1 da2 vss vss sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xa2o vpreset o1 vss vss sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xa2l vpreset pg vdd vdd sg13_hv_pmos w=10u l=2u m=6 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; 75 uA pull-up
xa2rz o1 cz vss rppd w=1u l=4u
xa2cc cz vpreset cap_cmim w=50u l=50u ; miller
xm6 fb pg vdd vdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 5 uA ptat into fb steepens the slope
xrf vpreset fb vss rppd w=1u l=63.1u
xrg fb vss vss rppd w=1u l=90.9u
.ends bias
