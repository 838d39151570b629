.subckt phase_mux vdd vdd_logic vss vbn en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 mux_p mux_n

* enable level shifter
xmi_enn en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmi_enp en_b en vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xml_ena en_hvb en vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; pull-down wins against the weak pmos at 1.2 v gate drive
xml_enb en_hv en_b vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xml_enc en_hvb en_hv vdd vdd sg13_hv_pmos w=0.3u l=0.8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak cross pair, no static current
xml_end en_hv en_hvb vdd vdd sg13_hv_pmos w=0.3u l=0.8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* tail enable
xmen_pass vbn en_hv vbn_on vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; carries base current only
xmen_off vbn_on en_hvb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds the tails off

* one follower a ring node, so each node carries one nx=1 base
Xf0 vdd ph0 pl0 vss npn13G2 Nx=1 ; 110 uA, drives one input base
Xf0tq f0tq_c vbn_on f0te vss npn13G2 Nx=1
Xf0tqd pl0 f0tq_c vss rppd w=1u l=9u ; 0.26 v off the collector at 110 ua
Xf0tr f0te vss vss rppd w=1u l=8u
Cw_pl0 pl0 vss 3f ; wire estimate
Xf1 vdd ph1 pl1 vss npn13G2 Nx=1
Xf1tq f1tq_c vbn_on f1te vss npn13G2 Nx=1
Xf1tqd pl1 f1tq_c vss rppd w=1u l=9u
Xf1tr f1te vss vss rppd w=1u l=8u
Cw_pl1 pl1 vss 3f ; wire estimate
Xf2 vdd ph2 pl2 vss npn13G2 Nx=1
Xf2tq f2tq_c vbn_on f2te vss npn13G2 Nx=1
Xf2tqd pl2 f2tq_c vss rppd w=1u l=9u
Xf2tr f2te vss vss rppd w=1u l=8u
Cw_pl2 pl2 vss 3f ; wire estimate
Xf3 vdd ph3 pl3 vss npn13G2 Nx=1
Xf3tq f3tq_c vbn_on f3te vss npn13G2 Nx=1
Xf3tqd pl3 f3tq_c vss rppd w=1u l=9u
Xf3tr f3te vss vss rppd w=1u l=8u
Cw_pl3 pl3 vss 3f ; wire estimate
Xf4 vdd ph4 pl4 vss npn13G2 Nx=1
Xf4tq f4tq_c vbn_on f4te vss npn13G2 Nx=1
Xf4tqd pl4 f4tq_c vss rppd w=1u l=9u
Xf4tr f4te vss vss rppd w=1u l=8u
Cw_pl4 pl4 vss 3f ; wire estimate
Xf5 vdd ph5 pl5 vss npn13G2 Nx=1
Xf5tq f5tq_c vbn_on f5te vss npn13G2 Nx=1
Xf5tqd pl5 f5tq_c vss rppd w=1u l=9u
Xf5tr f5te vss vss rppd w=1u l=8u
Cw_pl5 pl5 vss 3f ; wire estimate
Xf6 vdd ph6 pl6 vss npn13G2 Nx=1
Xf6tq f6tq_c vbn_on f6te vss npn13G2 Nx=1
Xf6tqd pl6 f6tq_c vss rppd w=1u l=9u
Xf6tr f6te vss vss rppd w=1u l=8u
Cw_pl6 pl6 vss 3f ; wire estimate
Xf7 vdd ph7 pl7 vss npn13G2 Nx=1
Xf7tq f7tq_c vbn_on f7te vss npn13G2 Nx=1
Xf7tqd pl7 f7tq_c vss rppd w=1u l=9u
Xf7tr f7te vss vss rppd w=1u l=8u
Cw_pl7 pl7 vss 3f ; wire estimate

* four input pairs, always on, so the ring load does not move with the select
Xa0 ca0 pl0 e0 vss npn13G2 Nx=1
Xb0 cb0 pl4 e0 vss npn13G2 Nx=1
Xi0q e0 vbn_on i0e vss npn13G2 Nx=1 m=2 ; 0.4 mA, 0.4 V into 1 kohm
Xi0r i0e vss vss rppd w=1u l=4u m=2
Xa1 ca1 pl1 e1 vss npn13G2 Nx=1
Xb1 cb1 pl5 e1 vss npn13G2 Nx=1
Xi1q e1 vbn_on i1e vss npn13G2 Nx=1 m=2
Xi1r i1e vss vss rppd w=1u l=4u m=2
Xa2 ca2 pl2 e2 vss npn13G2 Nx=1
Xb2 cb2 pl6 e2 vss npn13G2 Nx=1
Xi2q e2 vbn_on i2e vss npn13G2 Nx=1 m=2
Xi2r i2e vss vss rppd w=1u l=4u m=2
Xa3 ca3 pl3 e3 vss npn13G2 Nx=1
Xb3 cb3 pl7 e3 vss npn13G2 Nx=1
Xi3q e3 vbn_on i3e vss npn13G2 Nx=1 m=2
Xi3r i3e vss vss rppd w=1u l=4u m=2

* steering: sel k passes pair k straight, sel k+4 crossed, otherwise to vdd
Xsa0 mux_n sel0 ca0 vss npn13G2 Nx=1
Xxa0 mux_p sel4 ca0 vss npn13G2 Nx=1
Xda0 vdd vref ca0 vss npn13G2 Nx=1
Xsb0 mux_p sel0 cb0 vss npn13G2 Nx=1
Xxb0 mux_n sel4 cb0 vss npn13G2 Nx=1
Xdb0 vdd vref cb0 vss npn13G2 Nx=1
Xsa1 mux_n sel1 ca1 vss npn13G2 Nx=1
Xxa1 mux_p sel5 ca1 vss npn13G2 Nx=1
Xda1 vdd vref ca1 vss npn13G2 Nx=1
Xsb1 mux_p sel1 cb1 vss npn13G2 Nx=1
Xxb1 mux_n sel5 cb1 vss npn13G2 Nx=1
Xdb1 vdd vref cb1 vss npn13G2 Nx=1
Xsa2 mux_n sel2 ca2 vss npn13G2 Nx=1
Xxa2 mux_p sel6 ca2 vss npn13G2 Nx=1
Xda2 vdd vref ca2 vss npn13G2 Nx=1
Xsb2 mux_p sel2 cb2 vss npn13G2 Nx=1
Xxb2 mux_n sel6 cb2 vss npn13G2 Nx=1
Xdb2 vdd vref cb2 vss npn13G2 Nx=1
Xsa3 mux_n sel3 ca3 vss npn13G2 Nx=1
Xxa3 mux_p sel7 ca3 vss npn13G2 Nx=1
Xda3 vdd vref ca3 vss npn13G2 Nx=1
Xsb3 mux_p sel3 cb3 vss npn13G2 Nx=1
Xxb3 mux_n sel7 cb3 vss npn13G2 Nx=1
Xdb3 vdd vref cb3 vss npn13G2 Nx=1

* output load
Xlp vdd mux_p vss rppd w=1u l=3.62u ; 1 kohm, 40 ps with eight collectors a side
Xln vdd mux_n vss rppd w=1u l=3.62u
Cw_mux_p mux_p vss 10f ; wire estimate
Cw_mux_n mux_n vss 10f ; wire estimate

* dump reference, half the select swing below vdd
Xrr vdd vref vss rppd w=1u l=3.62u ; 0.2 V at one unit
Xirq0 irq0_c vbn_on ire0 vss npn13G2 Nx=1
Xirq0d vref irq0_c vss rppd w=1u l=19u ; 1 v off the collector, which sits at vref
Xirr0 ire0 vss vss rppd w=1u l=4u
Xcr vdd vref cap_cmim w=8u l=8u ; 96 fF, holds vref against dump base kicks
.ends phase_mux
