.subckt retime vdd vdd_logic vss vbn en mux_p mux_n tc_p tc_n fdmp_p fdmp_n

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

* clock followers
Xfp vdd mux_p ckl_p vss npn13G2 Nx=1 ; one unit, two clock bases
Xfptq0 fptq0_c vbn_on fpte0 vss npn13G2 Nx=1
Xfptq0d ckl_p fptq0_c vss rppd w=1u l=5u ; 0.27 v off the collector at 200 ua
Xfptr0 fpte0 vss vss rppd w=1u l=4u
Xfn vdd mux_n ckl_n vss npn13G2 Nx=1
Xfntq0 fntq0_c vbn_on fnte0 vss npn13G2 Nx=1
Xfntq0d ckl_n fntq0_c vss rppd w=1u l=5u
Xfntr0 fnte0 vss vss rppd w=1u l=4u
Cw_ckl_p ckl_p vss 3f ; wire estimate
Cw_ckl_n ckl_n vss 3f ; wire estimate

* fdmp flop, rises on the first selected edge of the count window
Xralp vdd rm_p vss rppd w=1u l=3.62u ; 0.4 mA, 0.4 V into 1 kohm
Xraln vdd rm_n vss rppd w=1u l=3.62u
Xrad1 rm_n tc_p rasd vss npn13G2 Nx=1
Xrad2 rm_p tc_n rasd vss npn13G2 Nx=1
Xrah1 rm_n rm_p rash vss npn13G2 Nx=1
Xrah2 rm_p rm_n rash vss npn13G2 Nx=1
Xrac1 rasd ckl_n rat vss npn13G2 Nx=1
Xrac2 rash ckl_p rat vss npn13G2 Nx=1
Xraiq rat vbn_on raie vss npn13G2 Nx=1 m=2
Xrair raie vss vss rppd w=1u l=4u m=2
Xrblp vdd fdmp_p vss rppd w=1u l=3.62u
Xrbln vdd fdmp_n vss rppd w=1u l=3.62u
Xrbd1 fdmp_n rm_p rbsd vss npn13G2 Nx=1
Xrbd2 fdmp_p rm_n rbsd vss npn13G2 Nx=1
Xrbh1 fdmp_n fdmp_p rbsh vss npn13G2 Nx=1
Xrbh2 fdmp_p fdmp_n rbsh vss npn13G2 Nx=1
Xrbc1 rbsd ckl_p rbt vss npn13G2 Nx=1
Xrbc2 rbsh ckl_n rbt vss npn13G2 Nx=1
Xrbiq rbt vbn_on rbie vss npn13G2 Nx=1 m=2
Xrbir rbie vss vss rppd w=1u l=4u m=2
Cw_fdmp_p fdmp_p vss 15f ; wire estimate
Cw_fdmp_n fdmp_n vss 15f ; wire estimate
.ends retime
