.subckt pfd vdd_logic vss refclk fdiv hold up dn

* up flop on refclk, dn flop on fdiv
Xp_up_ckb up_ckb refclk vdd_logic vdd_logic sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u ; one small gate on the input
Xn_up_ckb up_ckb refclk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
Xp_up_ck up_ck up_ckb vdd_logic vdd_logic sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
Xn_up_ck up_ck up_ckb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
Xn_up_in up_m up_ckb vdd_logic vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u ; small, d is tied high
Xp_up_in up_m up_ck vdd_logic vdd_logic sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xp_up_mb_0 up_mb up_m vdd_logic vdd_logic sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u ; clears the master
Xp_up_mb_1 up_mb rst_b vdd_logic vdd_logic sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xn_up_mb_0 up_mb up_m up_mb_s0 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xn_up_mb_1 up_mb_s0 rst_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xp_up_mf up_mf up_mb vdd_logic vdd_logic sg13_lv_pmos w=0.3u l=0.2u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u ; weak keeper
Xn_up_mf up_mf up_mb vss vss sg13_lv_nmos w=0.3u l=0.2u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
Xn_up_mfb up_m up_ck up_mf vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
Xp_up_mfb up_m up_ckb up_mf vdd_logic sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xn_up_s up_s up_ck up_mb vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u ; stronger than the keeper it overrides
Xp_up_s up_s up_ckb up_mb vdd_logic sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
Xp_up_q_0 up_q_s0 up_s vdd_logic vdd_logic sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.725p ad=0.725p ps=5.58u pd=5.58u ; wide pmos for a fast rising output
Xp_up_q_1 up_q rst up_q_s0 vdd_logic sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.725p ad=0.725p ps=5.58u pd=5.58u
Xn_up_q_0 up_q up_s vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
Xn_up_q_1 up_q rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
Xp_up_sf up_sf up_q vdd_logic vdd_logic sg13_lv_pmos w=0.3u l=0.2u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u ; weak keeper
Xn_up_sf up_sf up_q vss vss sg13_lv_nmos w=0.3u l=0.2u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
Xn_up_sfb up_s up_ckb up_sf vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
Xp_up_sfb up_s up_ck up_sf vdd_logic sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xp_dn_ckb dn_ckb fdiv vdd_logic vdd_logic sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u ; one small gate on the input
Xn_dn_ckb dn_ckb fdiv vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
Xp_dn_ck dn_ck dn_ckb vdd_logic vdd_logic sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
Xn_dn_ck dn_ck dn_ckb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
Xn_dn_in dn_m dn_ckb vdd_logic vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u ; small, d is tied high
Xp_dn_in dn_m dn_ck vdd_logic vdd_logic sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xp_dn_mb_0 dn_mb dn_m vdd_logic vdd_logic sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u ; clears the master
Xp_dn_mb_1 dn_mb rst_b vdd_logic vdd_logic sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xn_dn_mb_0 dn_mb dn_m dn_mb_s0 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xn_dn_mb_1 dn_mb_s0 rst_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xp_dn_mf dn_mf dn_mb vdd_logic vdd_logic sg13_lv_pmos w=0.3u l=0.2u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u ; weak keeper
Xn_dn_mf dn_mf dn_mb vss vss sg13_lv_nmos w=0.3u l=0.2u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
Xn_dn_mfb dn_m dn_ck dn_mf vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
Xp_dn_mfb dn_m dn_ckb dn_mf vdd_logic sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xn_dn_s dn_s dn_ck dn_mb vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u ; stronger than the keeper it overrides
Xp_dn_s dn_s dn_ckb dn_mb vdd_logic sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
Xp_dn_q_0 dn_q_s0 dn_s vdd_logic vdd_logic sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.725p ad=0.725p ps=5.58u pd=5.58u ; wide pmos for a fast rising output
Xp_dn_q_1 dn_q rst dn_q_s0 vdd_logic sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.725p ad=0.725p ps=5.58u pd=5.58u
Xn_dn_q_0 dn_q dn_s vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
Xn_dn_q_1 dn_q rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
Xp_dn_sf dn_sf dn_q vdd_logic vdd_logic sg13_lv_pmos w=0.3u l=0.2u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u ; weak keeper
Xn_dn_sf dn_sf dn_q vss vss sg13_lv_nmos w=0.3u l=0.2u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
Xn_dn_sfb dn_s dn_ckb dn_sf vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
Xp_dn_sfb dn_s dn_ck dn_sf vdd_logic sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u

* delayed reset
* the four gates from both outputs high to the clear keep both high for about 230 ps,
* so the pump sees no dead zone
Xp_both_0 both_b up_q vdd_logic vdd_logic sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u ; reset path, sets the pulse width with the next three
Xp_both_1 both_b dn_q vdd_logic vdd_logic sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u
Xn_both_0 both_b up_q both_s0 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
Xn_both_1 both_s0 dn_q vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
Xp_both both both_b vdd_logic vdd_logic sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u ; reset path
Xn_both both both_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
Xp_rst_b_0 rst_b_s0 both vdd_logic vdd_logic sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; reset path, hold also clears
Xp_rst_b_1 rst_b hold rst_b_s0 vdd_logic sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
Xn_rst_b_0 rst_b both vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u
Xn_rst_b_1 rst_b hold vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u
Xp_rst rst rst_b vdd_logic vdd_logic sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.725p ad=0.725p ps=5.58u pd=5.58u ; clears both flops
Xn_rst rst rst_b vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u

* outputs
Xp_up_a up_a up_q vdd_logic vdd_logic sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u ; light load on the flop
Xn_up_a up_a up_q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
Xp_up_out up up_a vdd_logic vdd_logic sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.725p ad=0.725p ps=5.58u pd=5.58u ; pump level shifter input, about 10 fF
Xn_up_out up up_a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
Xp_dn_a dn_a dn_q vdd_logic vdd_logic sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u ; light load on the flop
Xn_dn_a dn_a dn_q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
Xp_dn_out dn dn_a vdd_logic vdd_logic sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.725p ad=0.725p ps=5.58u pd=5.58u ; pump level shifter input, about 10 fF
Xn_dn_out dn dn_a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

Cw_up up vss 3f ; wire estimate
Cw_dn dn vss 3f ; wire estimate
.ends pfd
