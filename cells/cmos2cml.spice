.subckt cmos2cml vdd vdd_logic vss vbn en mc mc_p mc_n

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


* gate drive
Xp_drive_n drive_n mc vdd_logic vdd_logic sg13_lv_pmos w=3.5u l=0.13u ng=1 as=1.015p ad=1.015p ps=7.58u pd=7.58u ; rises faster than it falls, so the tail stays up at the crossover
Xn_drive_n drive_n mc vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u
* the always-on gate matches the inverter delay
Xn_drive drive vdd_logic mc vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u ; about as strong as the inverter
Xp_drive drive vss mc vdd_logic sg13_lv_pmos w=3.5u l=0.13u ng=1 as=1.015p ad=1.015p ps=7.58u pd=7.58u

* pair, cascoded to keep the thin-oxide drains under 1.2 V
Xn_pair_n cas_n drive tail vss sg13_lv_nmos w=10u l=0.13u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u ; 400 uA with the tail near 0.5 V
Xn_pair_p cas_p drive_n tail vss sg13_lv_nmos w=10u l=0.13u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u ; same as pair_n
Xcascode_n mc_n vcas cas_n vss sg13_hv_nmos w=24u l=0.45u ng=1 as=6.96p ad=6.96p ps=48.58u pd=48.58u ; keeps the off drain near 1.2 V
Xcascode_p mc_p vcas cas_p vss sg13_hv_nmos w=24u l=0.45u ng=1 as=6.96p ad=6.96p ps=48.58u pd=48.58u ; same as cascode_n
Xq_tail tail vbn_on tail_e vss npn13G2 Nx=1 m=2 ; two vbn units, 400 uA
Xr_tail tail_e vss vss rppd w=1u l=4u m=2 ; unit emitter resistors
Xr_load_p vdd mc_p vss rppd w=1u l=3.6u ; 1 kOhm, 0.4 V swing
Xr_load_n vdd mc_n vss rppd w=1u l=3.6u ; same as mc_p

* cascode gate at 0.62 vdd
Xr_cas_top vdd vcas vss rhigh w=0.5u l=35u ; about 95 kOhm, 10 uA
Xr_cas_bottom vcas vss vss rhigh w=0.5u l=57u ; about 155 kOhm
Xc_cas vcas vss cap_cmim w=10u l=10u ; holds vcas while the pair switches

Cw_drive drive vss 3f ; wire estimate
Cw_drive_n drive_n vss 3f ; wire estimate
Cw_mc_p mc_p vss 8f ; wire estimate
Cw_mc_n mc_n vss 8f ; wire estimate
.ends cmos2cml
