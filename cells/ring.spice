.subckt ring vdd vdd_logic vss vbn vctrl band0 band1 band2 band3 en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7

* level shifters
xmi_enn en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; input inverter
xmi_enp en_b en vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xml_ena en_hvb en vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; pull-down wins against the weak pmos at 1.2 v gate drive
xml_enb en_hv en_b vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xml_enc en_hvb en_hv vdd vdd sg13_hv_pmos w=0.3u l=0.8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak cross pair, no static current
xml_end en_hv en_hvb vdd vdd sg13_hv_pmos w=0.3u l=0.8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

xmi_band0n band0_b band0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmi_band0p band0_b band0 vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xml_band0a band0_hvb band0 vss vss sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; four times the enable shifter, for the wider drivers
xml_band0b band0_hv band0_b vss vss sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xml_band0c band0_hvb band0_hv vdd vdd sg13_hv_pmos w=1.2u l=0.8u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xml_band0d band0_hv band0_hvb vdd vdd sg13_hv_pmos w=1.2u l=0.8u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

xmi_band1n band1_b band1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmi_band1p band1_b band1 vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xml_band1a band1_hvb band1 vss vss sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xml_band1b band1_hv band1_b vss vss sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xml_band1c band1_hvb band1_hv vdd vdd sg13_hv_pmos w=1.2u l=0.8u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xml_band1d band1_hv band1_hvb vdd vdd sg13_hv_pmos w=1.2u l=0.8u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

xmi_band2n band2_b band2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmi_band2p band2_b band2 vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xml_band2a band2_hvb band2 vss vss sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xml_band2b band2_hv band2_b vss vss sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xml_band2c band2_hvb band2_hv vdd vdd sg13_hv_pmos w=1.2u l=0.8u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xml_band2d band2_hv band2_hvb vdd vdd sg13_hv_pmos w=1.2u l=0.8u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

xmi_band3n band3_b band3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmi_band3p band3_b band3 vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xml_band3a band3_hvb band3 vss vss sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xml_band3b band3_hv band3_b vss vss sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xml_band3c band3_hvb band3_hv vdd vdd sg13_hv_pmos w=1.2u l=0.8u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xml_band3d band3_hv band3_hvb vdd vdd sg13_hv_pmos w=1.2u l=0.8u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* bank gate drivers
* the level shifters' weak pull-ups took tens of ns to charge the bank's switch gates, so a small
* inverter on each shifter drives the wide driver
xmr0p band0_pre band0_hv vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmd0p band0_sw band0_pre vdd vdd sg13_hv_pmos w=3u l=0.45u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u ; scaled with the bit's switch width
xmr0n band0_pre band0_hv vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmd0n band0_sw band0_pre vss vss sg13_hv_nmos w=1.5u l=0.45u ng=2 as=0.51p ad=0.285p ps=4.36u pd=2.26u
xmr1p band1_pre band1_hv vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmd1p band1_sw band1_pre vdd vdd sg13_hv_pmos w=6u l=0.45u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xmr1n band1_pre band1_hv vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmd1n band1_sw band1_pre vss vss sg13_hv_nmos w=3u l=0.45u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
xmr2p band2_pre band2_hv vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmd2p band2_sw band2_pre vdd vdd sg13_hv_pmos w=12u l=0.45u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xmr2n band2_pre band2_hv vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmd2n band2_sw band2_pre vss vss sg13_hv_nmos w=6u l=0.45u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xmr3p band3_pre band3_hv vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmd3p band3_sw band3_pre vdd vdd sg13_hv_pmos w=24u l=0.45u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xmr3n band3_pre band3_hv vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmd3n band3_sw band3_pre vss vss sg13_hv_nmos w=12u l=0.45u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u

* tail enable
xmen_pass vbn en_hv vbn_on vss sg13_hv_nmos w=16u l=0.45u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; carries base current only; at 2u its drop moved with vdd and pushed the tails hot
xmen_off vbn_on en_hvb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds the tails off

* tuning
* vctrl sets i1 in xmtf and xrt1, mirrored into vtune against the fixed sink xqt0, so the diode xmtd
* carries i0 - i1 and the loads copy its gate drive from vdd
xmtc tpd vdd tfd vss sg13_hv_nmos w=60u l=0.45u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u ; holds the lv device's drain below vdd
xmtf tfd vctrl tfs vss sg13_lv_nmos w=24u l=0.5u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u ; thin oxide, so it conducts at 0.7 v
xrt1 tfs ten vss rhigh w=3u l=5.3u ; 2.2 kohm, falls hot so the gain holds
xmten ten en_hv vss vss sg13_hv_nmos w=12u l=0.45u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xmtp tpd tpd vdd vdd sg13_hv_pmos w=120u l=0.5u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u ; wide, so the lv device keeps its drain up at 1.7 v and 2.375 v
xmtm vtune tpd vdd vdd sg13_hv_pmos w=120u l=0.5u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u
xmtd vtune vtune vdd vdd sg13_hv_pmos w=16u l=0.4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; one load's size; 0.2 to 0.5 ma settle vtune within 1.5 ns
xqt0 vtune vbn_on et0 vss npn13G2 Nx=1 m=12 ; 12 units, about 0.6 ma
xrt0 et0 et1 vss rhigh w=12u l=1.8u ; the rhigh share sets how far the sink rises hot
xrt0b et1 vss vss rppd w=6u l=5u

* stage 0
xq0m0p ph4 ph7 tm0 vss npn13G2 Nx=1 ; split in 2 for area matching
xq0m0n ph0 ph3 tm0 vss npn13G2 Nx=1
xq0m1p ph4 ph7 tm0 vss npn13G2 Nx=1
xq0m1n ph0 ph3 tm0 vss npn13G2 Nx=1
xq0lp ph4 ph0 tl0 vss npn13G2 Nx=1 ; latch pair sets the delay
xq0ln ph0 ph4 tl0 vss npn13G2 Nx=1
xrhph0 vdd lhph0 vss rhigh w=20u l=0.96u m=2 ; 37 ohm, 8% of the load, cancels the rppd tc
xrpph0 lhph0 ph0 vss rppd w=4u l=6.35u ; 430 ohm, 470 ohm with the rhigh section, 0.3 to 0.45 v swing
xmpph0 ph0 vtune vdd vdd sg13_hv_pmos w=16u l=0.4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; minimum length, its gate capacitance at 0.8u reversed the gain; 16u keeps vtune above the sink's saturation
xrhph4 vdd lhph4 vss rhigh w=20u l=0.96u m=2
xrpph4 lhph4 ph4 vss rppd w=4u l=6.35u
xmpph4 ph4 vtune vdd vdd sg13_hv_pmos w=16u l=0.4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xr0tmc tm0 ctm0 vss rppd w=4u l=4u ; 0.2 v collector drop, the tail held 1.66 v vce at fast, 2.625 v and 125 c
xq0tm ctm0 vbn_on e0tm vss npn13G2 Nx=1 m=4 ; 4 units, 0.8 ma
xr0tm e0tm vss vss rppd w=1u l=4u m=4
xr0tlc tl0 ctl0 vss rppd w=2u l=4u
xq0tl ctl0 vbn_on e0tl vss npn13G2 Nx=1 m=2 ; 2 units, 0.4 ma
xr0tl e0tl vss vss rppd w=1u l=4u m=2

* stage 1
xq1m0p ph5 ph0 tm1 vss npn13G2 Nx=1
xq1m0n ph1 ph4 tm1 vss npn13G2 Nx=1
xq1m1p ph5 ph0 tm1 vss npn13G2 Nx=1
xq1m1n ph1 ph4 tm1 vss npn13G2 Nx=1
xq1lp ph5 ph1 tl1 vss npn13G2 Nx=1
xq1ln ph1 ph5 tl1 vss npn13G2 Nx=1
xrhph1 vdd lhph1 vss rhigh w=20u l=0.96u m=2
xrpph1 lhph1 ph1 vss rppd w=4u l=6.35u
xmpph1 ph1 vtune vdd vdd sg13_hv_pmos w=16u l=0.4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xrhph5 vdd lhph5 vss rhigh w=20u l=0.96u m=2
xrpph5 lhph5 ph5 vss rppd w=4u l=6.35u
xmpph5 ph5 vtune vdd vdd sg13_hv_pmos w=16u l=0.4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xr1tmc tm1 ctm1 vss rppd w=4u l=4u
xq1tm ctm1 vbn_on e1tm vss npn13G2 Nx=1 m=4
xr1tm e1tm vss vss rppd w=1u l=4u m=4
xr1tlc tl1 ctl1 vss rppd w=2u l=4u
xq1tl ctl1 vbn_on e1tl vss npn13G2 Nx=1 m=2
xr1tl e1tl vss vss rppd w=1u l=4u m=2

* stage 2
xq2m0p ph6 ph1 tm2 vss npn13G2 Nx=1
xq2m0n ph2 ph5 tm2 vss npn13G2 Nx=1
xq2m1p ph6 ph1 tm2 vss npn13G2 Nx=1
xq2m1n ph2 ph5 tm2 vss npn13G2 Nx=1
xq2lp ph6 ph2 tl2 vss npn13G2 Nx=1
xq2ln ph2 ph6 tl2 vss npn13G2 Nx=1
xrhph2 vdd lhph2 vss rhigh w=20u l=0.96u m=2
xrpph2 lhph2 ph2 vss rppd w=4u l=6.35u
xmpph2 ph2 vtune vdd vdd sg13_hv_pmos w=16u l=0.4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xrhph6 vdd lhph6 vss rhigh w=20u l=0.96u m=2
xrpph6 lhph6 ph6 vss rppd w=4u l=6.35u
xmpph6 ph6 vtune vdd vdd sg13_hv_pmos w=16u l=0.4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xr2tmc tm2 ctm2 vss rppd w=4u l=4u
xq2tm ctm2 vbn_on e2tm vss npn13G2 Nx=1 m=4
xr2tm e2tm vss vss rppd w=1u l=4u m=4
xr2tlc tl2 ctl2 vss rppd w=2u l=4u
xq2tl ctl2 vbn_on e2tl vss npn13G2 Nx=1 m=2
xr2tl e2tl vss vss rppd w=1u l=4u m=2

* stage 3
xq3m0p ph7 ph2 tm3 vss npn13G2 Nx=1
xq3m0n ph3 ph6 tm3 vss npn13G2 Nx=1
xq3m1p ph7 ph2 tm3 vss npn13G2 Nx=1
xq3m1n ph3 ph6 tm3 vss npn13G2 Nx=1
xq3lp ph7 ph3 tl3 vss npn13G2 Nx=1
xq3ln ph3 ph7 tl3 vss npn13G2 Nx=1
xrhph3 vdd lhph3 vss rhigh w=20u l=0.96u m=2
xrpph3 lhph3 ph3 vss rppd w=4u l=6.35u
xmpph3 ph3 vtune vdd vdd sg13_hv_pmos w=16u l=0.4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xrhph7 vdd lhph7 vss rhigh w=20u l=0.96u m=2
xrpph7 lhph7 ph7 vss rppd w=4u l=6.35u
xmpph7 ph7 vtune vdd vdd sg13_hv_pmos w=16u l=0.4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xr3tmc tm3 ctm3 vss rppd w=4u l=4u
xq3tm ctm3 vbn_on e3tm vss npn13G2 Nx=1 m=4
xr3tm e3tm vss vss rppd w=1u l=4u m=4
xr3tlc tl3 ctl3 vss rppd w=2u l=4u
xq3tl ctl3 vbn_on e3tl vss npn13G2 Nx=1 m=2
xr3tl e3tl vss vss rppd w=1u l=4u m=2

* dummy input loads
* biased copies of the consumers' input stages, so every node sees the same base charge and miller load
xqdc0p vdd ph0 dfc0p vss npn13G2 Nx=1 ; counter clock follower
xrdc0ptc dfc0p cdfc0p vss rppd w=1u l=4u
xqdc0pt cdfc0p vbn_on edc0p vss npn13G2 Nx=1 ; 1 unit, 0.2 ma
xrdc0pt edc0p vss vss rppd w=1u l=4u
xcdc0p dfc0p vss cap_cmim w=4.9u l=4.9u ; stands for the nine clock bases on the follower
xqdc0n vdd ph4 dfc0n vss npn13G2 Nx=1
xrdc0ntc dfc0n cdfc0n vss rppd w=1u l=4u
xqdc0nt cdfc0n vbn_on edc0n vss npn13G2 Nx=1
xrdc0nt edc0n vss vss rppd w=1u l=4u
xcdc0n dfc0n vss cap_cmim w=4.9u l=4.9u
xqdc1p vdd ph1 dfc1p vss npn13G2 Nx=1
xrdc1ptc dfc1p cdfc1p vss rppd w=1u l=4u
xqdc1pt cdfc1p vbn_on edc1p vss npn13G2 Nx=1
xrdc1pt edc1p vss vss rppd w=1u l=4u
xcdc1p dfc1p vss cap_cmim w=4.9u l=4.9u
xqdc1n vdd ph5 dfc1n vss npn13G2 Nx=1
xrdc1ntc dfc1n cdfc1n vss rppd w=1u l=4u
xqdc1nt cdfc1n vbn_on edc1n vss npn13G2 Nx=1
xrdc1nt edc1n vss vss rppd w=1u l=4u
xcdc1n dfc1n vss cap_cmim w=4.9u l=4.9u
xqdo1p dco1n ph1 deo1 vss npn13G2 Nx=1 ; outbuf input stage
xqdo1n dco1p ph5 deo1 vss npn13G2 Nx=1
xrdo1p vdd dco1p vss rppd w=2u l=2.8u
xrdo1n vdd dco1n vss rppd w=2u l=2.8u
xcdo1p dco1p vss cap_cmim w=5.5u l=5.5u ; stands for the output stage bases, which slow the real collectors
xcdo1n dco1n vss cap_cmim w=5.5u l=5.5u
xrdo1tc deo1 cdeo1 vss rppd w=5u l=4u
xqdo1t cdeo1 vbn_on edo1t vss npn13G2 Nx=1 m=5 ; 5 units, 1.0 ma
xrdo1t edo1t vss vss rppd w=1u l=4u m=5
xqdo2p dco2n ph2 deo2 vss npn13G2 Nx=1
xqdo2n dco2p ph6 deo2 vss npn13G2 Nx=1
xrdo2p vdd dco2p vss rppd w=2u l=2.8u
xrdo2n vdd dco2n vss rppd w=2u l=2.8u
xcdo2p dco2p vss cap_cmim w=5.5u l=5.5u
xcdo2n dco2n vss cap_cmim w=5.5u l=5.5u
xrdo2tc deo2 cdeo2 vss rppd w=5u l=4u
xqdo2t cdeo2 vbn_on edo2t vss npn13G2 Nx=1 m=5
xrdo2t edo2t vss vss rppd w=1u l=4u m=5
xqdc3p vdd ph3 dfc3p vss npn13G2 Nx=1
xrdc3ptc dfc3p cdfc3p vss rppd w=1u l=4u
xqdc3pt cdfc3p vbn_on edc3p vss npn13G2 Nx=1
xrdc3pt edc3p vss vss rppd w=1u l=4u
xcdc3p dfc3p vss cap_cmim w=4.9u l=4.9u
xqdc3n vdd ph7 dfc3n vss npn13G2 Nx=1
xrdc3ntc dfc3n cdfc3n vss rppd w=1u l=4u
xqdc3nt cdfc3n vbn_on edc3n vss npn13G2 Nx=1
xrdc3nt edc3n vss vss rppd w=1u l=4u
xcdc3n dfc3n vss cap_cmim w=4.9u l=4.9u
xqdo3p dco3n ph3 deo3 vss npn13G2 Nx=1
xqdo3n dco3p ph7 deo3 vss npn13G2 Nx=1
xrdo3p vdd dco3p vss rppd w=2u l=2.8u
xrdo3n vdd dco3n vss rppd w=2u l=2.8u
xcdo3p dco3p vss cap_cmim w=5.5u l=5.5u
xcdo3n dco3n vss cap_cmim w=5.5u l=5.5u
xrdo3tc deo3 cdeo3 vss rppd w=5u l=4u
xqdo3t cdeo3 vbn_on edo3t vss npn13G2 Nx=1 m=5
xrdo3t edo3t vss vss rppd w=1u l=4u m=5

* band bank
xcb0ph0 ph0 bk0ph0 cap_cmim w=1.84u l=1.84u ; 1 x 5.4 ff
xmb0ph0 bk0ph0 band0_sw vss vss sg13_hv_nmos w=3.6u l=0.45u ng=2 as=1.224p ad=0.684p ps=8.56u pd=4.36u ; 3.6u per unit cap, so the gate drive's supply barely moves the ring
xmu0ph0 bk0ph0 band0_sw vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; parks the off plate high within a few ns, scaled with the switch's junction
xcb0ph1 ph1 bk0ph1 cap_cmim w=1.84u l=1.84u
xmb0ph1 bk0ph1 band0_sw vss vss sg13_hv_nmos w=3.6u l=0.45u ng=2 as=1.224p ad=0.684p ps=8.56u pd=4.36u
xmu0ph1 bk0ph1 band0_sw vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcb0ph2 ph2 bk0ph2 cap_cmim w=1.84u l=1.84u
xmb0ph2 bk0ph2 band0_sw vss vss sg13_hv_nmos w=3.6u l=0.45u ng=2 as=1.224p ad=0.684p ps=8.56u pd=4.36u
xmu0ph2 bk0ph2 band0_sw vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcb0ph3 ph3 bk0ph3 cap_cmim w=1.84u l=1.84u
xmb0ph3 bk0ph3 band0_sw vss vss sg13_hv_nmos w=3.6u l=0.45u ng=2 as=1.224p ad=0.684p ps=8.56u pd=4.36u
xmu0ph3 bk0ph3 band0_sw vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcb0ph4 ph4 bk0ph4 cap_cmim w=1.84u l=1.84u
xmb0ph4 bk0ph4 band0_sw vss vss sg13_hv_nmos w=3.6u l=0.45u ng=2 as=1.224p ad=0.684p ps=8.56u pd=4.36u
xmu0ph4 bk0ph4 band0_sw vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcb0ph5 ph5 bk0ph5 cap_cmim w=1.84u l=1.84u
xmb0ph5 bk0ph5 band0_sw vss vss sg13_hv_nmos w=3.6u l=0.45u ng=2 as=1.224p ad=0.684p ps=8.56u pd=4.36u
xmu0ph5 bk0ph5 band0_sw vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcb0ph6 ph6 bk0ph6 cap_cmim w=1.84u l=1.84u
xmb0ph6 bk0ph6 band0_sw vss vss sg13_hv_nmos w=3.6u l=0.45u ng=2 as=1.224p ad=0.684p ps=8.56u pd=4.36u
xmu0ph6 bk0ph6 band0_sw vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcb0ph7 ph7 bk0ph7 cap_cmim w=1.84u l=1.84u
xmb0ph7 bk0ph7 band0_sw vss vss sg13_hv_nmos w=3.6u l=0.45u ng=2 as=1.224p ad=0.684p ps=8.56u pd=4.36u
xmu0ph7 bk0ph7 band0_sw vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcb1ph0 ph0 bk1ph0 cap_cmim w=2.602u l=2.602u ; 2 x 5.4 ff
xmb1ph0 bk1ph0 band1_sw vss vss sg13_hv_nmos w=7.2u l=0.45u ng=4 as=1.908p ad=1.368p ps=12.92u pd=8.72u ; 3.6u per unit cap, so the gate drive's supply barely moves the ring
xmu1ph0 bk1ph0 band1_sw vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; parks the off plate high within a few ns, scaled with the switch's junction
xcb1ph1 ph1 bk1ph1 cap_cmim w=2.602u l=2.602u
xmb1ph1 bk1ph1 band1_sw vss vss sg13_hv_nmos w=7.2u l=0.45u ng=4 as=1.908p ad=1.368p ps=12.92u pd=8.72u
xmu1ph1 bk1ph1 band1_sw vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcb1ph2 ph2 bk1ph2 cap_cmim w=2.602u l=2.602u
xmb1ph2 bk1ph2 band1_sw vss vss sg13_hv_nmos w=7.2u l=0.45u ng=4 as=1.908p ad=1.368p ps=12.92u pd=8.72u
xmu1ph2 bk1ph2 band1_sw vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcb1ph3 ph3 bk1ph3 cap_cmim w=2.602u l=2.602u
xmb1ph3 bk1ph3 band1_sw vss vss sg13_hv_nmos w=7.2u l=0.45u ng=4 as=1.908p ad=1.368p ps=12.92u pd=8.72u
xmu1ph3 bk1ph3 band1_sw vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcb1ph4 ph4 bk1ph4 cap_cmim w=2.602u l=2.602u
xmb1ph4 bk1ph4 band1_sw vss vss sg13_hv_nmos w=7.2u l=0.45u ng=4 as=1.908p ad=1.368p ps=12.92u pd=8.72u
xmu1ph4 bk1ph4 band1_sw vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcb1ph5 ph5 bk1ph5 cap_cmim w=2.602u l=2.602u
xmb1ph5 bk1ph5 band1_sw vss vss sg13_hv_nmos w=7.2u l=0.45u ng=4 as=1.908p ad=1.368p ps=12.92u pd=8.72u
xmu1ph5 bk1ph5 band1_sw vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcb1ph6 ph6 bk1ph6 cap_cmim w=2.602u l=2.602u
xmb1ph6 bk1ph6 band1_sw vss vss sg13_hv_nmos w=7.2u l=0.45u ng=4 as=1.908p ad=1.368p ps=12.92u pd=8.72u
xmu1ph6 bk1ph6 band1_sw vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcb1ph7 ph7 bk1ph7 cap_cmim w=2.602u l=2.602u
xmb1ph7 bk1ph7 band1_sw vss vss sg13_hv_nmos w=7.2u l=0.45u ng=4 as=1.908p ad=1.368p ps=12.92u pd=8.72u
xmu1ph7 bk1ph7 band1_sw vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcb2ph0 ph0 bk2ph0 cap_cmim w=3.68u l=3.68u ; 4 x 5.4 ff
xmb2ph0 bk2ph0 band2_sw vss vss sg13_hv_nmos w=14.4u l=0.45u ng=8 as=3.276p ad=2.736p ps=21.64u pd=17.44u ; 3.6u per unit cap, so the gate drive's supply barely moves the ring
xmu2ph0 bk2ph0 band2_sw vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; parks the off plate high within a few ns, scaled with the switch's junction
xcb2ph1 ph1 bk2ph1 cap_cmim w=3.68u l=3.68u
xmb2ph1 bk2ph1 band2_sw vss vss sg13_hv_nmos w=14.4u l=0.45u ng=8 as=3.276p ad=2.736p ps=21.64u pd=17.44u
xmu2ph1 bk2ph1 band2_sw vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcb2ph2 ph2 bk2ph2 cap_cmim w=3.68u l=3.68u
xmb2ph2 bk2ph2 band2_sw vss vss sg13_hv_nmos w=14.4u l=0.45u ng=8 as=3.276p ad=2.736p ps=21.64u pd=17.44u
xmu2ph2 bk2ph2 band2_sw vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcb2ph3 ph3 bk2ph3 cap_cmim w=3.68u l=3.68u
xmb2ph3 bk2ph3 band2_sw vss vss sg13_hv_nmos w=14.4u l=0.45u ng=8 as=3.276p ad=2.736p ps=21.64u pd=17.44u
xmu2ph3 bk2ph3 band2_sw vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcb2ph4 ph4 bk2ph4 cap_cmim w=3.68u l=3.68u
xmb2ph4 bk2ph4 band2_sw vss vss sg13_hv_nmos w=14.4u l=0.45u ng=8 as=3.276p ad=2.736p ps=21.64u pd=17.44u
xmu2ph4 bk2ph4 band2_sw vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcb2ph5 ph5 bk2ph5 cap_cmim w=3.68u l=3.68u
xmb2ph5 bk2ph5 band2_sw vss vss sg13_hv_nmos w=14.4u l=0.45u ng=8 as=3.276p ad=2.736p ps=21.64u pd=17.44u
xmu2ph5 bk2ph5 band2_sw vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcb2ph6 ph6 bk2ph6 cap_cmim w=3.68u l=3.68u
xmb2ph6 bk2ph6 band2_sw vss vss sg13_hv_nmos w=14.4u l=0.45u ng=8 as=3.276p ad=2.736p ps=21.64u pd=17.44u
xmu2ph6 bk2ph6 band2_sw vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcb2ph7 ph7 bk2ph7 cap_cmim w=3.68u l=3.68u
xmb2ph7 bk2ph7 band2_sw vss vss sg13_hv_nmos w=14.4u l=0.45u ng=8 as=3.276p ad=2.736p ps=21.64u pd=17.44u
xmu2ph7 bk2ph7 band2_sw vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcb3ph0 ph0 bk3ph0 cap_cmim w=5.204u l=5.204u ; 8 x 5.4 ff
xmb3ph0 bk3ph0 band3_sw vss vss sg13_hv_nmos w=28.8u l=0.45u ng=16 as=6.012p ad=5.472p ps=39.08u pd=34.88u ; 3.6u per unit cap, so the gate drive's supply barely moves the ring
xmu3ph0 bk3ph0 band3_sw vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; parks the off plate high within a few ns, scaled with the switch's junction
xcb3ph1 ph1 bk3ph1 cap_cmim w=5.204u l=5.204u
xmb3ph1 bk3ph1 band3_sw vss vss sg13_hv_nmos w=28.8u l=0.45u ng=16 as=6.012p ad=5.472p ps=39.08u pd=34.88u
xmu3ph1 bk3ph1 band3_sw vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcb3ph2 ph2 bk3ph2 cap_cmim w=5.204u l=5.204u
xmb3ph2 bk3ph2 band3_sw vss vss sg13_hv_nmos w=28.8u l=0.45u ng=16 as=6.012p ad=5.472p ps=39.08u pd=34.88u
xmu3ph2 bk3ph2 band3_sw vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcb3ph3 ph3 bk3ph3 cap_cmim w=5.204u l=5.204u
xmb3ph3 bk3ph3 band3_sw vss vss sg13_hv_nmos w=28.8u l=0.45u ng=16 as=6.012p ad=5.472p ps=39.08u pd=34.88u
xmu3ph3 bk3ph3 band3_sw vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcb3ph4 ph4 bk3ph4 cap_cmim w=5.204u l=5.204u
xmb3ph4 bk3ph4 band3_sw vss vss sg13_hv_nmos w=28.8u l=0.45u ng=16 as=6.012p ad=5.472p ps=39.08u pd=34.88u
xmu3ph4 bk3ph4 band3_sw vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcb3ph5 ph5 bk3ph5 cap_cmim w=5.204u l=5.204u
xmb3ph5 bk3ph5 band3_sw vss vss sg13_hv_nmos w=28.8u l=0.45u ng=16 as=6.012p ad=5.472p ps=39.08u pd=34.88u
xmu3ph5 bk3ph5 band3_sw vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcb3ph6 ph6 bk3ph6 cap_cmim w=5.204u l=5.204u
xmb3ph6 bk3ph6 band3_sw vss vss sg13_hv_nmos w=28.8u l=0.45u ng=16 as=6.012p ad=5.472p ps=39.08u pd=34.88u
xmu3ph6 bk3ph6 band3_sw vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcb3ph7 ph7 bk3ph7 cap_cmim w=5.204u l=5.204u
xmb3ph7 bk3ph7 band3_sw vss vss sg13_hv_nmos w=28.8u l=0.45u ng=16 as=6.012p ad=5.472p ps=39.08u pd=34.88u
xmu3ph7 bk3ph7 band3_sw vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wiring
cwph0 ph0 vss 10f ; wire estimate
cwph1 ph1 vss 10f ; wire estimate
cwph2 ph2 vss 10f ; wire estimate
cwph3 ph3 vss 10f ; wire estimate
cwph4 ph4 vss 10f ; wire estimate
cwph5 ph5 vss 10f ; wire estimate
cwph6 ph6 vss 10f ; wire estimate
cwph7 ph7 vss 10f ; wire estimate
.ends ring
