.subckt outbuf vdd vdd_logic vss vbn en ph0 ph4 clkout_p clkout_n

* level shifter
xmi_enn en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmi_enp en_b en vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xml_ena en_hvb en vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; pull-down wins against the weak pmos at 1.2 v gate drive
xml_enb en_hv en_b vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xml_enc en_hvb en_hv vdd vdd sg13_hv_pmos w=0.3u l=0.8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak cross pair, no static current
xml_end en_hv en_hvb vdd vdd sg13_hv_pmos w=0.3u l=0.8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* tail enable
xmen_pass vbn en_hv vbn_on vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; carries base current only
xmen_off vbn_on en_hvb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds the tails off

* input stage
xqip pre_n ph0 ti vss npn13G2 Nx=1 ; one nx=1 base on ph0 and ph4, matched by the ring's dummies
xqin pre_p ph4 ti vss npn13G2 Nx=1
xrip vdd pre_p vss rppd w=2u l=2.8u ; 400 ohm, 0.4 v swing
xrin vdd pre_n vss rppd w=2u l=2.8u
xqti ti_c vbn_on eti vss npn13G2 Nx=1 m=5 ; 5 units, 1.0 ma
xrci ti ti_c vss rppd w=1u l=5u m=5 ; 0.27 v off the collector
xrti eti vss vss rppd w=1u l=4u m=5

* output stage
xqop clkout_n pre_p to vss npn13G2 Nx=2 m=2 ; 2 x nx=2, about 1.2 ma per emitter stripe
xqon clkout_p pre_n to vss npn13G2 Nx=2 m=2
xrop vdd clkout_p vss rppd w=8u l=2.04u ; 75 ohm, 0.37 v swing into 150 ff
xron vdd clkout_n vss rppd w=8u l=2.04u
xqto to_c vbn_on eto vss npn13G2 Nx=1 m=25 ; 25 units, 5.0 ma
xrco to to_c vss rppd w=1u l=5u m=25
xrto eto vss vss rppd w=1u l=4u m=25

* wiring
cwpre_p pre_p vss 5f ; wire estimate
cwpre_n pre_n vss 5f ; wire estimate
cwclkout_p clkout_p vss 10f ; wire estimate
cwclkout_n clkout_n vss 10f ; wire estimate
.ends outbuf
