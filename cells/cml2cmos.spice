.subckt cml2cmos vdd vdd_logic vss vbn fdmp_p fdmp_n fdmp_cmos

* level shift
Xq_follow_p vdd fdmp_p follow_p vss npn13G2 Nx=1 ; follower on one vbn unit
Xr_shift_p follow_p shift_p vss rppd w=1u l=14u ; 0.75 V drop at 200 uA, levels near 0.6 and 0.95 V
Xc_speed_p follow_p shift_p cap_cmim w=8u l=8u ; passes the edge past the shift resistor
Xq_sink_p shift_p vbn sink_p vss npn13G2 Nx=1 ; vbn unit, 200 uA
Xr_sink_p sink_p vss vss rppd w=1u l=4u ; unit emitter resistor
Xq_follow_n vdd fdmp_n follow_n vss npn13G2 Nx=1 ; follower on one vbn unit
Xr_shift_n follow_n shift_n vss rppd w=1u l=14u ; 0.75 V drop at 200 uA, levels near 0.6 and 0.95 V
Xc_speed_n follow_n shift_n cap_cmim w=8u l=8u ; passes the edge past the shift resistor
Xq_sink_n shift_n vbn sink_n vss npn13G2 Nx=1 ; vbn unit, 200 uA
Xr_sink_n sink_n vss vss rppd w=1u l=4u ; unit emitter resistor

* nmos pair
Xn_pair_p amp_n shift_p tail vss sg13_lv_nmos w=12u l=0.13u ng=1 as=3.48p ad=3.48p ps=24.58u pd=24.58u ; switches 400 uA with 0.3 V between the gates
Xn_pair_n amp_p shift_n tail vss sg13_lv_nmos w=12u l=0.13u ng=1 as=3.48p ad=3.48p ps=24.58u pd=24.58u ; same as pair_p
Xq_tail0 tail vbn tail_e0 vss npn13G2 Nx=1 ; two vbn units, 400 uA
Xr_tail0 tail_e0 vss vss rppd w=1u l=4u ; unit emitter resistor
Xq_tail1 tail vbn tail_e1 vss npn13G2 Nx=1 ; two vbn units, 400 uA
Xr_tail1 tail_e1 vss vss rppd w=1u l=4u ; unit emitter resistor
Xr_load_p vdd_logic amp_p vss rppd w=1u l=9u ; 2.4 kOhm, amp_p falls to about 0.4 V
Xr_load_n vdd_logic amp_n vss rppd w=1u l=9u ; same as amp_p

* output buffer
Xp_buf1 buf1 amp_p vdd_logic vdd_logic sg13_lv_pmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u ; low trip point, acts early on the rising amp_p
Xn_buf1 buf1 amp_p vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
Xp_buf2 fdmp_cmos buf1 vdd_logic vdd_logic sg13_lv_pmos w=12u l=0.13u ng=1 as=3.48p ad=3.48p ps=24.58u pd=24.58u ; drives the counter clock, about 40 fF
Xn_buf2 fdmp_cmos buf1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
Xp_dummy dummy amp_n vdd_logic vdd_logic sg13_lv_pmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u ; equal load on amp_n
Xn_dummy dummy amp_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

Cw_shift_p shift_p vss 4f ; wire estimate
Cw_shift_n shift_n vss 4f ; wire estimate
Cw_amp_p amp_p vss 3f ; wire estimate
Cw_amp_n amp_n vss 3f ; wire estimate
Cw_out fdmp_cmos vss 10f ; wire estimate
.ends cml2cmos
