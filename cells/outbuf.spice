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
xqti0 ti vbn_on eti0 vss npn13G2 Nx=1 ; 5 units, 1.0 ma
xrti0 eti0 vss vss rppd w=1u l=4u
xqti1 ti vbn_on eti1 vss npn13G2 Nx=1
xrti1 eti1 vss vss rppd w=1u l=4u
xqti2 ti vbn_on eti2 vss npn13G2 Nx=1
xrti2 eti2 vss vss rppd w=1u l=4u
xqti3 ti vbn_on eti3 vss npn13G2 Nx=1
xrti3 eti3 vss vss rppd w=1u l=4u
xqti4 ti vbn_on eti4 vss npn13G2 Nx=1
xrti4 eti4 vss vss rppd w=1u l=4u

* output stage
xqop0 clkout_n pre_p to vss npn13G2 Nx=2 ; 2 x nx=2, about 1.2 ma per emitter stripe
xqon0 clkout_p pre_n to vss npn13G2 Nx=2
xqop1 clkout_n pre_p to vss npn13G2 Nx=2
xqon1 clkout_p pre_n to vss npn13G2 Nx=2
xrop vdd clkout_p vss rppd w=8u l=2.04u ; 75 ohm, 0.37 v swing into 150 ff
xron vdd clkout_n vss rppd w=8u l=2.04u
xqto0 to vbn_on eto0 vss npn13G2 Nx=1 ; 25 units, 5.0 ma
xrto0 eto0 vss vss rppd w=1u l=4u
xqto1 to vbn_on eto1 vss npn13G2 Nx=1
xrto1 eto1 vss vss rppd w=1u l=4u
xqto2 to vbn_on eto2 vss npn13G2 Nx=1
xrto2 eto2 vss vss rppd w=1u l=4u
xqto3 to vbn_on eto3 vss npn13G2 Nx=1
xrto3 eto3 vss vss rppd w=1u l=4u
xqto4 to vbn_on eto4 vss npn13G2 Nx=1
xrto4 eto4 vss vss rppd w=1u l=4u
xqto5 to vbn_on eto5 vss npn13G2 Nx=1
xrto5 eto5 vss vss rppd w=1u l=4u
xqto6 to vbn_on eto6 vss npn13G2 Nx=1
xrto6 eto6 vss vss rppd w=1u l=4u
xqto7 to vbn_on eto7 vss npn13G2 Nx=1
xrto7 eto7 vss vss rppd w=1u l=4u
xqto8 to vbn_on eto8 vss npn13G2 Nx=1
xrto8 eto8 vss vss rppd w=1u l=4u
xqto9 to vbn_on eto9 vss npn13G2 Nx=1
xrto9 eto9 vss vss rppd w=1u l=4u
xqto10 to vbn_on eto10 vss npn13G2 Nx=1
xrto10 eto10 vss vss rppd w=1u l=4u
xqto11 to vbn_on eto11 vss npn13G2 Nx=1
xrto11 eto11 vss vss rppd w=1u l=4u
xqto12 to vbn_on eto12 vss npn13G2 Nx=1
xrto12 eto12 vss vss rppd w=1u l=4u
xqto13 to vbn_on eto13 vss npn13G2 Nx=1
xrto13 eto13 vss vss rppd w=1u l=4u
xqto14 to vbn_on eto14 vss npn13G2 Nx=1
xrto14 eto14 vss vss rppd w=1u l=4u
xqto15 to vbn_on eto15 vss npn13G2 Nx=1
xrto15 eto15 vss vss rppd w=1u l=4u
xqto16 to vbn_on eto16 vss npn13G2 Nx=1
xrto16 eto16 vss vss rppd w=1u l=4u
xqto17 to vbn_on eto17 vss npn13G2 Nx=1
xrto17 eto17 vss vss rppd w=1u l=4u
xqto18 to vbn_on eto18 vss npn13G2 Nx=1
xrto18 eto18 vss vss rppd w=1u l=4u
xqto19 to vbn_on eto19 vss npn13G2 Nx=1
xrto19 eto19 vss vss rppd w=1u l=4u
xqto20 to vbn_on eto20 vss npn13G2 Nx=1
xrto20 eto20 vss vss rppd w=1u l=4u
xqto21 to vbn_on eto21 vss npn13G2 Nx=1
xrto21 eto21 vss vss rppd w=1u l=4u
xqto22 to vbn_on eto22 vss npn13G2 Nx=1
xrto22 eto22 vss vss rppd w=1u l=4u
xqto23 to vbn_on eto23 vss npn13G2 Nx=1
xrto23 eto23 vss vss rppd w=1u l=4u
xqto24 to vbn_on eto24 vss npn13G2 Nx=1
xrto24 eto24 vss vss rppd w=1u l=4u

* wiring
cwpre_p pre_p vss 5f ; wire estimate
cwpre_n pre_n vss 5f ; wire estimate
cwclkout_p clkout_p vss 10f ; wire estimate
cwclkout_n clkout_n vss 10f ; wire estimate
.ends outbuf
