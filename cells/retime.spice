.subckt retime vdd vss vbn mux_p mux_n tc_p tc_n fdmp_p fdmp_n
* clock followers
Xfp vdd mux_p ckl_p vss npn13G2 Nx=1 ; one unit, two clock bases
Xfptq0 ckl_p vbn fpte0 vss npn13G2 Nx=1
Xfptr0 fpte0 vss vss rppd w=1u l=4u
Xfn vdd mux_n ckl_n vss npn13G2 Nx=1
Xfntq0 ckl_n vbn fnte0 vss npn13G2 Nx=1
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
Xraiq rat vbn raie vss npn13G2 Nx=1 m=2
Xrair raie vss vss rppd w=1u l=4u m=2
Xrblp vdd fdmp_p vss rppd w=1u l=3.62u
Xrbln vdd fdmp_n vss rppd w=1u l=3.62u
Xrbd1 fdmp_n rm_p rbsd vss npn13G2 Nx=1
Xrbd2 fdmp_p rm_n rbsd vss npn13G2 Nx=1
Xrbh1 fdmp_n fdmp_p rbsh vss npn13G2 Nx=1
Xrbh2 fdmp_p fdmp_n rbsh vss npn13G2 Nx=1
Xrbc1 rbsd ckl_p rbt vss npn13G2 Nx=1
Xrbc2 rbsh ckl_n rbt vss npn13G2 Nx=1
Xrbiq rbt vbn rbie vss npn13G2 Nx=1 m=2
Xrbir rbie vss vss rppd w=1u l=4u m=2
Cw_fdmp_p fdmp_p vss 15f ; wire estimate
Cw_fdmp_n fdmp_n vss 15f ; wire estimate
.ends retime
