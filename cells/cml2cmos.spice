.subckt cml2cmos vdd vdd_logic vss vbn en fdmp_p fdmp_n fdmp_cmos

* enable level shifter
xmi_enn en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmi_enp en_b en vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xml_ena en_hvb en vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; pull-down wins against the weak pmos at 1.2 v gate drive
xml_enb en_hv en_b vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xml_enc en_hvb en_hv vdd vdd sg13_hv_pmos w=0.3u l=0.8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak cross pair, no static current
xml_end en_hv en_hvb vdd vdd sg13_hv_pmos w=0.3u l=0.8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* sink reference, a fifth in standby
Xr_ref_standby vdd ref_top vss rhigh w=0.5u l=27u ; about 75 kohm
Xp_ref_on ref_top en_hvb vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; shorts the standby resistor, under 20 mv at 100 ua
Xr_ref ref_top ref vss rppd w=1u l=75u ; about 19 kOhm, 100 uA
Xn_ref ref ref vss vss sg13_lv_nmos w=5u l=0.3u ng=1 as=1.45p ad=1.45p ps=10.58u pd=10.58u ; mirror unit, low overdrive

* level shift
* the shift is a diode drop at a fixed current, so the gate levels hold at every duty cycle
Xq_follow_p vdd fdmp_p follow_p vss npn13G2 Nx=1
Xp_shift_p shift_p shift_p follow_p follow_p sg13_lv_pmos w=14u l=0.13u ng=1 as=4.06p ad=4.06p ps=28.58u pd=28.58u ; about 0.6 V drop at 300 uA, low impedance
Xn_sink_p shift_p ref vss vss sg13_lv_nmos w=15u l=0.3u ng=3 as=4.35p ad=4.35p ps=31.74u pd=31.74u ; three units, 300 uA
Xq_follow_n vdd fdmp_n follow_n vss npn13G2 Nx=1
Xp_shift_n shift_n shift_n follow_n follow_n sg13_lv_pmos w=14u l=0.13u ng=1 as=4.06p ad=4.06p ps=28.58u pd=28.58u
Xn_sink_n shift_n ref vss vss sg13_lv_nmos w=15u l=0.3u ng=3 as=4.35p ad=4.35p ps=31.74u pd=31.74u

* pair tail, switched off with the enable
* the level shift keeps a fifth of its current in standby: with none the shift nodes floated up to
* 2 v on the thin-oxide sinks and pair gates
Xn_tail_on tail_gate en ref vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; passes the static gate level only
Xn_tail_off tail_gate en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* nmos pair into a pmos mirror
* the nmos tail and the mirror give amp a swing from near vss to vdd_logic
Xn_pair_p mirror shift_p tail vss sg13_lv_nmos w=6u l=0.13u ng=1 as=1.74p ad=1.74p ps=12.58u pd=12.58u ; switches 500 uA with 0.3 V between the gates
Xn_pair_n amp shift_n tail vss sg13_lv_nmos w=6u l=0.13u ng=1 as=1.74p ad=1.74p ps=12.58u pd=12.58u
Xn_tail tail tail_gate vss vss sg13_lv_nmos w=25u l=0.3u ng=5 as=7.25p ad=7.25p ps=52.9u pd=52.9u ; five units, 500 uA
Xp_mirror mirror mirror vdd_logic vdd_logic sg13_lv_pmos w=6u l=0.13u ng=1 as=1.74p ad=1.74p ps=12.58u pd=12.58u
Xp_amp amp mirror vdd_logic vdd_logic sg13_lv_pmos w=6u l=0.13u ng=1 as=1.74p ad=1.74p ps=12.58u pd=12.58u

* output buffer
Xp_buf buf amp vdd_logic vdd_logic sg13_lv_pmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u ; taper of about 3 to the clock load
Xn_buf buf amp vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
Xp_out fdmp_cmos buf vdd_logic vdd_logic sg13_lv_pmos w=9u l=0.13u ng=1 as=2.61p ad=2.61p ps=18.58u pd=18.58u ; drives the counter clock, about 40 fF
Xn_out fdmp_cmos buf vss vss sg13_lv_nmos w=4.5u l=0.13u ng=1 as=1.305p ad=1.305p ps=9.58u pd=9.58u

Cw_shift_p shift_p vss 4f ; wire estimate
Cw_shift_n shift_n vss 4f ; wire estimate
Cw_mirror mirror vss 3f ; wire estimate
Cw_amp amp vss 3f ; wire estimate
Cw_out fdmp_cmos vss 10f ; wire estimate
.ends cml2cmos
