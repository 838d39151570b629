.subckt tspc_div vdd_logic vss fdmp_cmos s0 s1 s2 s3 hold mc fdiv

* hold
Xp_hold_b hold_b hold vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; static, small
Xn_hold_b hold_b hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* johnson counter of four, one cycle of 8 fdmp periods
* hold leaves state 0001, so the first fdmp edge after release gives the first fdiv edge
* the first cycle uses the S present when hold falls, and mc is held low for its first period
* count3 is cleared in all three stages, so a release while fdmp_cmos is high waits for the next edge
Xp_count0_d count0_m1 nq3 vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; small flop, enough for 1.3 GHz
Xp_count0_c1 count0_x1 fdmp_cmos count0_m1 vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
Xn_count0_d count0_x1 nq3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
Xp_count0_c2 count0_x2 fdmp_cmos vdd_logic vdd_logic sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xn_count0_x count0_x2 count0_x1 count0_m2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; fast evaluate keeps the output dip small
Xn_count0_c2 count0_m2 fdmp_cmos vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
Xp_count0_y qb0 count0_x2 vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; output stage weaker than the evaluate stage
Xn_count0_c3 qb0 fdmp_cmos count0_m4 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u
Xn_count0_y count0_m4 count0_x2 count0_m5 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u
Xn_count0_hold count0_m5 hold_b vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u
Xp_count0_hold qb0 hold_b vdd_logic vdd_logic sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
Xp_count1_d count1_m1 q0 vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; small flop, enough for 1.3 GHz
Xp_count1_c1 count1_x1 fdmp_cmos count1_m1 vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
Xn_count1_d count1_x1 q0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
Xp_count1_c2 count1_x2 fdmp_cmos vdd_logic vdd_logic sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xn_count1_x count1_x2 count1_x1 count1_m2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; fast evaluate keeps the output dip small
Xn_count1_c2 count1_m2 fdmp_cmos vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
Xp_count1_y qb1 count1_x2 vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; output stage weaker than the evaluate stage
Xn_count1_c3 qb1 fdmp_cmos count1_m4 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u
Xn_count1_y count1_m4 count1_x2 count1_m5 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u
Xn_count1_hold count1_m5 hold_b vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u
Xp_count1_hold qb1 hold_b vdd_logic vdd_logic sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
Xp_count2_d count2_m1 q1 vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; small flop, enough for 1.3 GHz
Xp_count2_c1 count2_x1 fdmp_cmos count2_m1 vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
Xn_count2_d count2_x1 q1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
Xp_count2_c2 count2_x2 fdmp_cmos vdd_logic vdd_logic sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xn_count2_x count2_x2 count2_x1 count2_m2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; fast evaluate keeps the output dip small
Xn_count2_c2 count2_m2 fdmp_cmos vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
Xp_count2_y qb2 count2_x2 vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; output stage weaker than the evaluate stage
Xn_count2_c3 qb2 fdmp_cmos count2_m4 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u
Xn_count2_y count2_m4 count2_x2 count2_m5 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u
Xn_count2_hold count2_m5 hold_b vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u
Xp_count2_hold qb2 hold_b vdd_logic vdd_logic sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
Xp_count3_hold1 count3_m0 hold vdd_logic vdd_logic sg13_lv_pmos w=1.4u l=0.13u ng=1 as=0.406p ad=0.406p ps=3.38u pd=3.38u
Xp_count3_d count3_m1 q2 count3_m0 vdd_logic sg13_lv_pmos w=1.4u l=0.13u ng=1 as=0.406p ad=0.406p ps=3.38u pd=3.38u ; wider, in series with the clear
Xp_count3_c1 count3_x1 fdmp_cmos count3_m1 vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
Xn_count3_d count3_x1 q2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
Xp_count3_c2 count3_x2 fdmp_cmos vdd_logic vdd_logic sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xn_count3_hold1 count3_x1 hold vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u ; clear devices only hold a state
Xp_count3_hold2 count3_x2 hold_b vdd_logic vdd_logic sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
Xn_count3_x count3_x2 count3_x1 count3_m2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; fast evaluate keeps the output dip small
Xn_count3_c2 count3_m2 fdmp_cmos vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
Xp_count3_hold count3_m3 hold vdd_logic vdd_logic sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.464p ad=0.464p ps=3.78u pd=3.78u
Xp_count3_y qb3 count3_x2 count3_m3 vdd_logic sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.464p ad=0.464p ps=3.78u pd=3.78u ; wider, in series with the clear
Xn_count3_c3 qb3 fdmp_cmos count3_m4 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xn_count3_y count3_m4 count3_x2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xn_count3_hold qb3 hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
Xp_q0 q0 qb0 vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; one small gate on the dynamic node
Xn_q0 q0 qb0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
Xp_nq0 nq0 q0 vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; fanout of about 3
Xn_nq0 nq0 q0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
Xp_q1 q1 qb1 vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; one small gate on the dynamic node
Xn_q1 q1 qb1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
Xp_nq1 nq1 q1 vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; fanout of about 3
Xn_nq1 nq1 q1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
Xp_q2 q2 qb2 vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; one small gate on the dynamic node
Xn_q2 q2 qb2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
Xp_nq2 nq2 q2 vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; fanout of about 3
Xn_nq2 nq2 q2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
Xp_q3 q3 qb3 vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; one small gate on the dynamic node
Xn_q3 q3 qb3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
Xp_nq3 nq3 q3 vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; fanout of about 3
Xn_nq3 nq3 q3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* swallow count register, loaded on entry to state 6 and when hold falls
* state 6 is the only one whose mc decision ignores the register, so it may change there
* both latches are open during hold, so the decode for the first cycle is settled at release
Xp_sclk_0 sclk_s0 q1 vdd_logic vdd_logic sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u ; drives eight gates
Xp_sclk_1 sclk hold sclk_s0 vdd_logic sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
Xn_sclk_0 sclk q1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
Xn_sclk_1 sclk hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
Xp_sclk_b sclk_b sclk vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; drives eight gates
Xn_sclk_b sclk_b sclk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
Xp_lclk lclk q1 vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; drives eight gates
Xn_lclk lclk q1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
Xp_lclk_b lclk_b lclk vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; drives eight gates
Xn_lclk_b lclk_b lclk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
Xn_sreg0_in sreg0_m sclk_b s0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u ; minimum size, clocked once a cycle
Xp_sreg0_in sreg0_m sclk s0 vdd_logic sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xp_sreg0_m sreg0_mb sreg0_m vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
Xn_sreg0_m sreg0_mb sreg0_m vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
Xp_sreg0_mf sreg0_mf sreg0_mb vdd_logic vdd_logic sg13_lv_pmos w=0.3u l=0.2u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u ; weak keeper
Xn_sreg0_mf sreg0_mf sreg0_mb vss vss sg13_lv_nmos w=0.3u l=0.2u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
Xn_sreg0_mfb sreg0_m sclk sreg0_mf vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
Xp_sreg0_mfb sreg0_m sclk_b sreg0_mf vdd_logic sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xn_sreg0_s srb0 lclk sreg0_mb vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
Xp_sreg0_s srb0 lclk_b sreg0_mb vdd_logic sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xp_sreg0_q sr0 srb0 vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
Xn_sreg0_q sr0 srb0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
Xp_sreg0_sf sreg0_sf sr0 vdd_logic vdd_logic sg13_lv_pmos w=0.3u l=0.2u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u ; weak keeper
Xn_sreg0_sf sreg0_sf sr0 vss vss sg13_lv_nmos w=0.3u l=0.2u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
Xn_sreg0_sfb srb0 lclk_b sreg0_sf vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
Xp_sreg0_sfb srb0 lclk sreg0_sf vdd_logic sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xn_sreg1_in sreg1_m sclk_b s1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u ; minimum size, clocked once a cycle
Xp_sreg1_in sreg1_m sclk s1 vdd_logic sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xp_sreg1_m sreg1_mb sreg1_m vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
Xn_sreg1_m sreg1_mb sreg1_m vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
Xp_sreg1_mf sreg1_mf sreg1_mb vdd_logic vdd_logic sg13_lv_pmos w=0.3u l=0.2u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u ; weak keeper
Xn_sreg1_mf sreg1_mf sreg1_mb vss vss sg13_lv_nmos w=0.3u l=0.2u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
Xn_sreg1_mfb sreg1_m sclk sreg1_mf vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
Xp_sreg1_mfb sreg1_m sclk_b sreg1_mf vdd_logic sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xn_sreg1_s srb1 lclk sreg1_mb vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
Xp_sreg1_s srb1 lclk_b sreg1_mb vdd_logic sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xp_sreg1_q sr1 srb1 vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
Xn_sreg1_q sr1 srb1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
Xp_sreg1_sf sreg1_sf sr1 vdd_logic vdd_logic sg13_lv_pmos w=0.3u l=0.2u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u ; weak keeper
Xn_sreg1_sf sreg1_sf sr1 vss vss sg13_lv_nmos w=0.3u l=0.2u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
Xn_sreg1_sfb srb1 lclk_b sreg1_sf vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
Xp_sreg1_sfb srb1 lclk sreg1_sf vdd_logic sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xn_sreg2_in sreg2_m sclk_b s2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u ; minimum size, clocked once a cycle
Xp_sreg2_in sreg2_m sclk s2 vdd_logic sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xp_sreg2_m sreg2_mb sreg2_m vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
Xn_sreg2_m sreg2_mb sreg2_m vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
Xp_sreg2_mf sreg2_mf sreg2_mb vdd_logic vdd_logic sg13_lv_pmos w=0.3u l=0.2u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u ; weak keeper
Xn_sreg2_mf sreg2_mf sreg2_mb vss vss sg13_lv_nmos w=0.3u l=0.2u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
Xn_sreg2_mfb sreg2_m sclk sreg2_mf vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
Xp_sreg2_mfb sreg2_m sclk_b sreg2_mf vdd_logic sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xn_sreg2_s srb2 lclk sreg2_mb vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
Xp_sreg2_s srb2 lclk_b sreg2_mb vdd_logic sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xp_sreg2_q sr2 srb2 vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
Xn_sreg2_q sr2 srb2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
Xp_sreg2_sf sreg2_sf sr2 vdd_logic vdd_logic sg13_lv_pmos w=0.3u l=0.2u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u ; weak keeper
Xn_sreg2_sf sreg2_sf sr2 vss vss sg13_lv_nmos w=0.3u l=0.2u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
Xn_sreg2_sfb srb2 lclk_b sreg2_sf vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
Xp_sreg2_sfb srb2 lclk sreg2_sf vdd_logic sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xn_sreg3_in sreg3_m sclk_b s3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u ; minimum size, clocked once a cycle
Xp_sreg3_in sreg3_m sclk s3 vdd_logic sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xp_sreg3_m sreg3_mb sreg3_m vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
Xn_sreg3_m sreg3_mb sreg3_m vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
Xp_sreg3_mf sreg3_mf sreg3_mb vdd_logic vdd_logic sg13_lv_pmos w=0.3u l=0.2u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u ; weak keeper
Xn_sreg3_mf sreg3_mf sreg3_mb vss vss sg13_lv_nmos w=0.3u l=0.2u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
Xn_sreg3_mfb sreg3_m sclk sreg3_mf vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
Xp_sreg3_mfb sreg3_m sclk_b sreg3_mf vdd_logic sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xn_sreg3_s srb3 lclk sreg3_mb vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
Xp_sreg3_s srb3 lclk_b sreg3_mb vdd_logic sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xp_sreg3_q sr3 srb3 vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
Xn_sreg3_q sr3 srb3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
Xp_sreg3_sf sreg3_sf sr3 vdd_logic vdd_logic sg13_lv_pmos w=0.3u l=0.2u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u ; weak keeper
Xn_sreg3_sf sreg3_sf sr3 vss vss sg13_lv_nmos w=0.3u l=0.2u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
Xn_sreg3_sfb srb3 lclk_b sreg3_sf vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
Xp_sreg3_sfb srb3 lclk sreg3_sf vdd_logic sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u

* thermometer of the swallow count, t_k high when S <= k
Xp_t1_0 t1_s0 sr3 vdd_logic vdd_logic sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u ; static decode, settles within a cycle
Xp_t1_1 t1_s1 sr2 t1_s0 vdd_logic sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
Xp_t1_2 t1 sr1 t1_s1 vdd_logic sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
Xn_t1_0 t1 sr3 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u
Xn_t1_1 t1 sr2 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u
Xn_t1_2 t1 sr1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u
Xp_a10_0 a10_b sr1 vdd_logic vdd_logic sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xp_a10_1 a10_b sr0 vdd_logic vdd_logic sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xn_a10_0 a10_b sr1 a10_s0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
Xn_a10_1 a10_s0 sr0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
Xp_a10 a10 a10_b vdd_logic vdd_logic sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u
Xn_a10 a10 a10_b vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u
Xp_t2_0 t2_s0 sr3 vdd_logic vdd_logic sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
Xp_t2_1 t2_s1 sr2 t2_s0 vdd_logic sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
Xp_t2_2 t2 a10 t2_s1 vdd_logic sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
Xn_t2_0 t2 sr3 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u
Xn_t2_1 t2 sr2 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u
Xn_t2_2 t2 a10 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u
Xp_t3_0 t3_s0 sr3 vdd_logic vdd_logic sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
Xp_t3_1 t3 sr2 t3_s0 vdd_logic sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
Xn_t3_0 t3 sr3 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u
Xn_t3_1 t3 sr2 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u
Xp_o10_0 o10_s0 sr1 vdd_logic vdd_logic sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
Xp_o10_1 o10_b sr0 o10_s0 vdd_logic sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
Xn_o10_0 o10_b sr1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u
Xn_o10_1 o10_b sr0 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u
Xp_o10 o10 o10_b vdd_logic vdd_logic sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u
Xn_o10 o10 o10_b vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u
* t4 = not (s3 or s2 and (s1 or s0))
Xp_t4_a t4_m1 sr3 vdd_logic vdd_logic sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
Xp_t4_b t4 sr2 t4_m1 vdd_logic sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
Xp_t4_c t4 o10 t4_m1 vdd_logic sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
Xn_t4_a t4 sr3 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u
Xn_t4_b t4 sr2 t4_m2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xn_t4_c t4_m2 o10 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
* t5 = not (s3 or s2 and s1)
Xp_t5_a t5_m1 sr3 vdd_logic vdd_logic sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
Xp_t5_b t5 sr2 t5_m1 vdd_logic sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
Xp_t5_c t5 sr1 t5_m1 vdd_logic sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
Xn_t5_a t5 sr3 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u
Xn_t5_b t5 sr2 t5_m2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xn_t5_c t5_m2 sr1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
* t6 = not (s3 or s2 and s1 and s0)
Xp_t6_a t6_m1 sr3 vdd_logic vdd_logic sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
Xp_t6_b t6 sr2 t6_m1 vdd_logic sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
Xp_t6_c t6 sr1 t6_m1 vdd_logic sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
Xp_t6_d t6 sr0 t6_m1 vdd_logic sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
Xn_t6_a t6 sr3 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u
Xn_t6_b t6 sr2 t6_m2 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u
Xn_t6_c t6_m2 sr1 t6_m3 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u
Xn_t6_d t6_m3 sr0 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u
Xp_t7 t7 sr3 vdd_logic vdd_logic sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u
Xn_t7 t7 sr3 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u

* mc one state ahead, so it reaches the prescaler a period before it is used
* state j gives mc for the period after state j + 1, high once that state reaches S
Xp_term0_0 term0 nq0 vdd_logic vdd_logic sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u ; critical path, three nmos in series
Xp_term0_1 term0 nq3 vdd_logic vdd_logic sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xp_term0_2 term0 t2 vdd_logic vdd_logic sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xn_term0_0 term0 nq0 term0_s0 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u
Xn_term0_1 term0_s0 nq3 term0_s1 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u
Xn_term0_2 term0_s1 t2 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u
Xp_term1_0 term1 q0 vdd_logic vdd_logic sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u ; critical path, three nmos in series
Xp_term1_1 term1 nq1 vdd_logic vdd_logic sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xp_term1_2 term1 t3 vdd_logic vdd_logic sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xn_term1_0 term1 q0 term1_s0 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u
Xn_term1_1 term1_s0 nq1 term1_s1 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u
Xn_term1_2 term1_s1 t3 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u
Xp_term2_0 term2 q1 vdd_logic vdd_logic sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u ; critical path, three nmos in series
Xp_term2_1 term2 nq2 vdd_logic vdd_logic sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xp_term2_2 term2 t4 vdd_logic vdd_logic sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xn_term2_0 term2 q1 term2_s0 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u
Xn_term2_1 term2_s0 nq2 term2_s1 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u
Xn_term2_2 term2_s1 t4 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u
Xp_term3_0 term3 q2 vdd_logic vdd_logic sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u ; critical path, three nmos in series
Xp_term3_1 term3 nq3 vdd_logic vdd_logic sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xp_term3_2 term3 t5 vdd_logic vdd_logic sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xn_term3_0 term3 q2 term3_s0 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u
Xn_term3_1 term3_s0 nq3 term3_s1 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u
Xn_term3_2 term3_s1 t5 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u
Xp_term4_0 term4 q3 vdd_logic vdd_logic sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u ; critical path, three nmos in series
Xp_term4_1 term4 q0 vdd_logic vdd_logic sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xp_term4_2 term4 t6 vdd_logic vdd_logic sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xn_term4_0 term4 q3 term4_s0 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u
Xn_term4_1 term4_s0 q0 term4_s1 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u
Xn_term4_2 term4_s1 t6 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u
Xp_term5_0 term5 nq0 vdd_logic vdd_logic sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u ; critical path, three nmos in series
Xp_term5_1 term5 q1 vdd_logic vdd_logic sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xp_term5_2 term5 t7 vdd_logic vdd_logic sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xn_term5_0 term5 nq0 term5_s0 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u
Xn_term5_1 term5_s0 q1 term5_s1 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u
Xn_term5_2 term5_s1 t7 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u
Xp_term6_0 term6 nq2 vdd_logic vdd_logic sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u ; critical path, three nmos in series
Xp_term6_1 term6 q3 vdd_logic vdd_logic sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xp_term6_2 term6 t1 vdd_logic vdd_logic sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xn_term6_0 term6 nq2 term6_s0 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u
Xn_term6_1 term6_s0 q3 term6_s1 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u
Xn_term6_2 term6_s1 t1 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u
Xp_early_0 early term0 vdd_logic vdd_logic sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u ; critical path, four nmos in series
Xp_early_1 early term1 vdd_logic vdd_logic sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u
Xp_early_2 early term2 vdd_logic vdd_logic sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u
Xp_early_3 early term3 vdd_logic vdd_logic sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u
Xn_early_0 early term0 early_s0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
Xn_early_1 early_s0 term1 early_s1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
Xn_early_2 early_s1 term2 early_s2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
Xn_early_3 early_s2 term3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
Xp_late_0 late term4 vdd_logic vdd_logic sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u ; matches early
Xp_late_1 late term5 vdd_logic vdd_logic sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u
Xp_late_2 late term6 vdd_logic vdd_logic sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u
Xn_late_0 late term4 late_s0 vss sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.261p ad=0.261p ps=2.38u pd=2.38u
Xn_late_1 late_s0 term5 late_s1 vss sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.261p ad=0.261p ps=2.38u pd=2.38u
Xn_late_2 late_s1 term6 vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.261p ad=0.261p ps=2.38u pd=2.38u
Xp_next_b_0 next_b_s0 early vdd_logic vdd_logic sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; pmos in series, so wide
Xp_next_b_1 next_b late next_b_s0 vdd_logic sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
Xn_next_b_0 next_b early vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
Xn_next_b_1 next_b late vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
Xp_next next next_b vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; one flop input
Xn_next next next_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* mc flop and outputs
Xp_mode_d mode_m1 next vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; small flop, enough for 1.3 GHz
Xp_mode_c1 mode_x1 fdmp_cmos mode_m1 vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
Xn_mode_d mode_x1 next vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
Xp_mode_c2 mode_x2 fdmp_cmos vdd_logic vdd_logic sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xn_mode_x mode_x2 mode_x1 mode_m2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; fast evaluate keeps the output dip small
Xn_mode_c2 mode_m2 fdmp_cmos vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
Xp_mode_y mode_b mode_x2 vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; output stage weaker than the evaluate stage
Xn_mode_c3 mode_b fdmp_cmos mode_m4 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u
Xn_mode_y mode_m4 mode_x2 mode_m5 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u
Xn_mode_hold mode_m5 hold_b vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u
Xp_mode_hold mode_b hold_b vdd_logic vdd_logic sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
Xp_mc mc mode_b vdd_logic vdd_logic sg13_lv_pmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u ; drives the cmos2cml input, about 15 fF
Xn_mc mc mode_b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
Xp_fdiv_a fdiv_a qb3 vdd_logic vdd_logic sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u ; second small gate on the dynamic node
Xn_fdiv_a fdiv_a qb3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
Xp_fdiv fdiv fdiv_a vdd_logic vdd_logic sg13_lv_pmos w=5u l=0.13u ng=1 as=1.45p ad=1.45p ps=10.58u pd=10.58u ; clock of the modulator and the pfd, about 30 fF
Xn_fdiv fdiv fdiv_a vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

Cw_clock fdmp_cmos vss 8f ; wire estimate
Cw_mc mc vss 5f ; wire estimate
Cw_fdiv fdiv vss 10f ; wire estimate
.ends tspc_div
