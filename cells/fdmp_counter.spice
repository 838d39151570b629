.subckt fdmp_counter vdd vdd_logic vss vbn en ph2 ph6 sel0 sel0_n hi_p hi_n mcs_lo_p mcs_lo_n carry_p carry_n tc_p tc_n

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

* clock followers on the fixed phase pair
Xfp vdd ph2 c2l vss npn13G2 Nx=1 ; one unit, nine clock bases
Xfptq0 fptq0_c vbn_on fpte0 vss npn13G2 Nx=1
Xfptq0d c2l fptq0_c vss rppd w=1u l=5u ; 0.27 v off the collector at 200 ua
Xfptr0 fpte0 vss vss rppd w=1u l=4u
Xfn vdd ph6 c6l vss npn13G2 Nx=1
Xfntq0 fntq0_c vbn_on fnte0 vss npn13G2 Nx=1
Xfntq0d c6l fntq0_c vss rppd w=1u l=5u
Xfntr0 fnte0 vss vss rppd w=1u l=4u
Cw_c2l c2l vss 4f ; wire estimate
Cw_c6l c6l vss 4f ; wire estimate

* state a b runs 00, 10, 11, 01 and tc is a
* z holds sel0 as seen on entering 10, and is 0 in every other state
Xfaalp vdd fam_p vss rppd w=1u l=7.51u ; one unit, 0.4 V into 2 kohm
Xfaaln vdd fam_n vss rppd w=1u l=7.51u
Xfaad1 fam_n da_p faasd vss npn13G2 Nx=1
Xfaad2 fam_p da_n faasd vss npn13G2 Nx=1
Xfaah1 fam_n fam_p faash vss npn13G2 Nx=1
Xfaah2 fam_p fam_n faash vss npn13G2 Nx=1
Xfaac1 faasd c2l faat vss npn13G2 Nx=1
Xfaac2 faash c6l faat vss npn13G2 Nx=1
Xfaaiq0 faat vbn_on faaie0 vss npn13G2 Nx=1
Xfaair0 faaie0 vss vss rppd w=1u l=4u
Xfablp vdd a_p vss rppd w=1u l=7.51u
Xfabln vdd a_n vss rppd w=1u l=7.51u
Xfabd1 a_n fam_p fabsd vss npn13G2 Nx=1
Xfabd2 a_p fam_n fabsd vss npn13G2 Nx=1
Xfabh1 a_n a_p fabsh vss npn13G2 Nx=1
Xfabh2 a_p a_n fabsh vss npn13G2 Nx=1
Xfabc1 fabsd c6l fabt vss npn13G2 Nx=1
Xfabc2 fabsh c2l fabt vss npn13G2 Nx=1
Xfabiq0 fabt vbn_on fabie0 vss npn13G2 Nx=1
Xfabir0 fabie0 vss vss rppd w=1u l=4u
Xfbalp vdd fbm_p vss rppd w=1u l=7.51u
Xfbaln vdd fbm_n vss rppd w=1u l=7.51u
Xfbad1 fbm_n db_p fbasd vss npn13G2 Nx=1
Xfbad2 fbm_p db_n fbasd vss npn13G2 Nx=1
Xfbah1 fbm_n fbm_p fbash vss npn13G2 Nx=1
Xfbah2 fbm_p fbm_n fbash vss npn13G2 Nx=1
Xfbac1 fbasd c2l fbat vss npn13G2 Nx=1
Xfbac2 fbash c6l fbat vss npn13G2 Nx=1
Xfbaiq0 fbat vbn_on fbaie0 vss npn13G2 Nx=1
Xfbair0 fbaie0 vss vss rppd w=1u l=4u
Xfbblp vdd b_p vss rppd w=1u l=7.51u
Xfbbln vdd b_n vss rppd w=1u l=7.51u
Xfbbd1 b_n fbm_p fbbsd vss npn13G2 Nx=1
Xfbbd2 b_p fbm_n fbbsd vss npn13G2 Nx=1
Xfbbh1 b_n b_p fbbsh vss npn13G2 Nx=1
Xfbbh2 b_p b_n fbbsh vss npn13G2 Nx=1
Xfbbc1 fbbsd c6l fbbt vss npn13G2 Nx=1
Xfbbc2 fbbsh c2l fbbt vss npn13G2 Nx=1
Xfbbiq0 fbbt vbn_on fbbie0 vss npn13G2 Nx=1
Xfbbir0 fbbie0 vss vss rppd w=1u l=4u
Xfzalp vdd fzm_p vss rppd w=1u l=7.51u
Xfzaln vdd fzm_n vss rppd w=1u l=7.51u
Xfzad1 fzm_n dz_p fzasd vss npn13G2 Nx=1
Xfzad2 fzm_p dz_n fzasd vss npn13G2 Nx=1
Xfzah1 fzm_n fzm_p fzash vss npn13G2 Nx=1
Xfzah2 fzm_p fzm_n fzash vss npn13G2 Nx=1
Xfzac1 fzasd c2l fzat vss npn13G2 Nx=1
Xfzac2 fzash c6l fzat vss npn13G2 Nx=1
Xfzaiq0 fzat vbn_on fzaie0 vss npn13G2 Nx=1
Xfzair0 fzaie0 vss vss rppd w=1u l=4u
Xfzblp vdd z_p vss rppd w=1u l=7.51u
Xfzbln vdd z_n vss rppd w=1u l=7.51u
Xfzbd1 z_n fzm_p fzbsd vss npn13G2 Nx=1
Xfzbd2 z_p fzm_n fzbsd vss npn13G2 Nx=1
Xfzbh1 z_n z_p fzbsh vss npn13G2 Nx=1
Xfzbh2 z_p z_n fzbsh vss npn13G2 Nx=1
Xfzbc1 fzbsd c6l fzbt vss npn13G2 Nx=1
Xfzbc2 fzbsh c2l fzbt vss npn13G2 Nx=1
Xfzbiq0 fzbt vbn_on fzbie0 vss npn13G2 Nx=1
Xfzbir0 fzbie0 vss vss rppd w=1u l=4u

* lower level copies
Xga vdd a_p al_p vss npn13G2 Nx=1 ; 110 uA, two gate bases
Xgatq gatq_c vbn_on gate vss npn13G2 Nx=1
Xgatqd al_p gatq_c vss rppd w=1u l=9u ; 0.26 v off the collector at 110 ua
Xgatr gate vss vss rppd w=1u l=8u
Xgb vdd a_n al_n vss npn13G2 Nx=1
Xgbtq gbtq_c vbn_on gbte vss npn13G2 Nx=1
Xgbtqd al_n gbtq_c vss rppd w=1u l=9u
Xgbtr gbte vss vss rppd w=1u l=8u
Xha vdd b_p bl_p vss npn13G2 Nx=1
Xhatq hatq_c vbn_on hate vss npn13G2 Nx=1
Xhatqd bl_p hatq_c vss rppd w=1u l=9u
Xhatr hate vss vss rppd w=1u l=8u
Xhb vdd b_n bl_n vss npn13G2 Nx=1
Xhbtq hbtq_c vbn_on hbte vss npn13G2 Nx=1
Xhbtqd bl_n hbtq_c vss rppd w=1u l=9u
Xhbtr hbte vss vss rppd w=1u l=8u
Xna vdd da_p dl_p vss npn13G2 Nx=1
Xnatq natq_c vbn_on nate vss npn13G2 Nx=1
Xnatqd dl_p natq_c vss rppd w=1u l=9u
Xnatr nate vss vss rppd w=1u l=8u
Xnb vdd da_n dl_n vss npn13G2 Nx=1
Xnbtq nbtq_c vbn_on nbte vss npn13G2 Nx=1
Xnbtqd dl_n nbtq_c vss rppd w=1u l=9u
Xnbtr nbte vss vss rppd w=1u l=8u
Xka vdd carry_p kl_p vss npn13G2 Nx=1
Xkatq katq_c vbn_on kate vss npn13G2 Nx=1
Xkatqd kl_p katq_c vss rppd w=1u l=9u
Xkatr kate vss vss rppd w=1u l=8u
Xkb vdd carry_n kl_n vss npn13G2 Nx=1
Xkbtq kbtq_c vbn_on kbte vss npn13G2 Nx=1
Xkbtqd kl_n kbtq_c vss rppd w=1u l=9u
Xkbtr kbte vss vss rppd w=1u l=8u

* next state
* the short count is decided from the select sampled at the window opening, because the
* carry of a late phase arrives after that decision. mcs enters only the last gate.
Xgzlp vdd dz_p vss rppd w=1u l=7.51u ; one unit, 2 kohm
Xgzln vdd dz_n vss rppd w=1u l=7.51u
Xgzsa gzea dl_p gzt vss npn13G2 Nx=1
Xgza1 dz_n sel0 gzea vss npn13G2 Nx=1
Xgza2 dz_p sel0_n gzea vss npn13G2 Nx=1
Xgzsb gzsb_c dl_n gzt vss npn13G2 Nx=1 ; the lower pair's direct side held 1.7 v vce at fast, 0.27 v off it
Xgzsbd dz_p gzsb_c vss rppd w=1u l=5u
Xgziq0 gzt vbn_on gzie0 vss npn13G2 Nx=1
Xgzir0 gzie0 vss vss rppd w=1u l=4u
Xgxlp vdd x1_p vss rppd w=1u l=7.51u
Xgxln vdd x1_n vss rppd w=1u l=7.51u
Xgxsa gxea bl_n gxt vss npn13G2 Nx=1
Xgxa1 x1_n z_n gxea vss npn13G2 Nx=1
Xgxa2 x1_p z_p gxea vss npn13G2 Nx=1
Xgxsb gxsb_c bl_p gxt vss npn13G2 Nx=1
Xgxsbd x1_p gxsb_c vss rppd w=1u l=5u
Xgxiq0 gxt vbn_on gxie0 vss npn13G2 Nx=1
Xgxir0 gxie0 vss vss rppd w=1u l=4u
Xgylp vdd y1_p vss rppd w=1u l=7.51u
Xgyln vdd y1_n vss rppd w=1u l=7.51u
Xgysa gyea al_p gyt vss npn13G2 Nx=1
Xgya1 y1_n x1_p gyea vss npn13G2 Nx=1
Xgya2 y1_p x1_n gyea vss npn13G2 Nx=1
Xgysb gysb_c al_n gyt vss npn13G2 Nx=1
Xgysbd y1_p gysb_c vss rppd w=1u l=5u
Xgyiq0 gyt vbn_on gyie0 vss npn13G2 Nx=1
Xgyir0 gyie0 vss vss rppd w=1u l=4u
Xgslp vdd s1_p vss rppd w=1u l=7.51u
Xgsln vdd s1_n vss rppd w=1u l=7.51u
Xgssa gsea bl_n gst vss npn13G2 Nx=1
Xgsa1 s1_n a_p gsea vss npn13G2 Nx=1
Xgsa2 s1_p a_n gsea vss npn13G2 Nx=1
Xgssb gssb_c bl_p gst vss npn13G2 Nx=1
Xgssbd s1_p gssb_c vss rppd w=1u l=5u
Xgsiq0 gst vbn_on gsie0 vss npn13G2 Nx=1
Xgsir0 gsie0 vss vss rppd w=1u l=4u
* the carry of phase 7 arrives late in the period, so it drives a lower level two gates from b
Xgwlp vdd y0_p vss rppd w=1u l=7.51u
Xgwln vdd y0_n vss rppd w=1u l=7.51u
Xgwsa gwea kl_p gwt vss npn13G2 Nx=1
Xgwa1 y0_n a_p gwea vss npn13G2 Nx=1
Xgwa2 y0_p a_n gwea vss npn13G2 Nx=1
Xgwsb gweb kl_n gwt vss npn13G2 Nx=1
Xgwb1 y0_n s1_p gweb vss npn13G2 Nx=1
Xgwb2 y0_p s1_n gweb vss npn13G2 Nx=1
Xgwiq0 gwt vbn_on gwie0 vss npn13G2 Nx=1
Xgwir0 gwie0 vss vss rppd w=1u l=4u
Xgmalp vdd da_p vss rppd w=1u l=7.51u
Xgmaln vdd da_n vss rppd w=1u l=7.51u
Xgmasa gmaea mcs_lo_p gmat vss npn13G2 Nx=1
Xgmaa1 da_n x1_p gmaea vss npn13G2 Nx=1
Xgmaa2 da_p x1_n gmaea vss npn13G2 Nx=1
Xgmasb gmaeb mcs_lo_n gmat vss npn13G2 Nx=1
Xgmab1 da_n b_n gmaeb vss npn13G2 Nx=1
Xgmab2 da_p b_p gmaeb vss npn13G2 Nx=1
Xgmaiq0 gmat vbn_on gmaie0 vss npn13G2 Nx=1
Xgmair0 gmaie0 vss vss rppd w=1u l=4u
Xgmblp vdd db_p vss rppd w=1u l=7.51u
Xgmbln vdd db_n vss rppd w=1u l=7.51u
Xgmbsa gmbea mcs_lo_p gmbt vss npn13G2 Nx=1
Xgmba1 db_n y1_p gmbea vss npn13G2 Nx=1
Xgmba2 db_p y1_n gmbea vss npn13G2 Nx=1
Xgmbsb gmbeb mcs_lo_n gmbt vss npn13G2 Nx=1
Xgmbb1 db_n y0_p gmbeb vss npn13G2 Nx=1
Xgmbb2 db_p y0_n gmbeb vss npn13G2 Nx=1
Xgmbiq0 gmbt vbn_on gmbie0 vss npn13G2 Nx=1
Xgmbir0 gmbie0 vss vss rppd w=1u l=4u

* terminal count copies, lightly loaded so they switch faster than the state flop
* t is a second slave on the state master and changes with a on the ph6 rise
Xftlp vdd t_p vss rppd w=1u l=3.62u ; 0.4 mA into 1 kohm, one load pair and the re-latch
Xftln vdd t_n vss rppd w=1u l=3.62u
Xftd1 t_n fam_p ftsd vss npn13G2 Nx=1
Xftd2 t_p fam_n ftsd vss npn13G2 Nx=1
Xfth1 t_n t_p ftsh vss npn13G2 Nx=1
Xfth2 t_p t_n ftsh vss npn13G2 Nx=1
Xftc1 ftsd c6l ftt vss npn13G2 Nx=1
Xftc2 ftsh c2l ftt vss npn13G2 Nx=1
Xftiq ftt vbn_on ftie vss npn13G2 Nx=1 m=2
Xftir ftie vss vss rppd w=1u l=4u m=2
Cw_t_p t_p vss 3f ; wire estimate
Cw_t_n t_n vss 3f ; wire estimate

* re-latch of t on the ph2 rise, half a period after it changes, for phases 4 to 7
Xflalp vdd lm_p vss rppd w=1u l=7.51u ; one unit, 0.4 V into 2 kohm, four steps to settle
Xflaln vdd lm_n vss rppd w=1u l=7.51u
Xflad1 lm_n t_p flasd vss npn13G2 Nx=1
Xflad2 lm_p t_n flasd vss npn13G2 Nx=1
Xflah1 lm_n lm_p flash vss npn13G2 Nx=1
Xflah2 lm_p lm_n flash vss npn13G2 Nx=1
Xflac1 flasd c6l flat vss npn13G2 Nx=1
Xflac2 flash c2l flat vss npn13G2 Nx=1
Xflaiq0 flat vbn_on flaie0 vss npn13G2 Nx=1
Xflair0 flaie0 vss vss rppd w=1u l=4u
Xflblp vdd l_p vss rppd w=1u l=3.62u ; same as t, so the copy lags t by half a period
Xflbln vdd l_n vss rppd w=1u l=3.62u
Xflbd1 l_n lm_p flbsd vss npn13G2 Nx=1
Xflbd2 l_p lm_n flbsd vss npn13G2 Nx=1
Xflbh1 l_n l_p flbsh vss npn13G2 Nx=1
Xflbh2 l_p l_n flbsh vss npn13G2 Nx=1
Xflbc1 flbsd c2l flbt vss npn13G2 Nx=1
Xflbc2 flbsh c6l flbt vss npn13G2 Nx=1
Xflbiq flbt vbn_on flbie vss npn13G2 Nx=1 m=2
Xflbir flbie vss vss rppd w=1u l=4u m=2
Cw_l_p l_p vss 3f ; wire estimate
Cw_l_n l_n vss 3f ; wire estimate

* lower level half select
Xja vdd hi_p hl_p vss npn13G2 Nx=1 ; 110 uA, one select base
Xjatq jatq_c vbn_on jate vss npn13G2 Nx=1
Xjatqd hl_p jatq_c vss rppd w=1u l=9u
Xjatr jate vss vss rppd w=1u l=8u
Xjb vdd hi_n hl_n vss npn13G2 Nx=1
Xjbtq jbtq_c vbn_on jbte vss npn13G2 Nx=1
Xjbtqd hl_n jbtq_c vss rppd w=1u l=9u
Xjbtr jbte vss vss rppd w=1u l=8u

* tc is t for phases 0 to 3 and the re-latched copy for phases 4 to 7
* the half select moves only while both are high, so tc has no edge then
Xtclp vdd tc_p vss rppd w=1u l=3.62u ; 0.4 mA into 1 kohm, the one stage between the copies and the fdmp flop
Xtcln vdd tc_n vss rppd w=1u l=3.62u
Xtcsa tcea hl_n tct vss npn13G2 Nx=1
Xtca1 tc_n t_p tcea vss npn13G2 Nx=1
Xtca2 tc_p t_n tcea vss npn13G2 Nx=1
Xtcsb tceb hl_p tct vss npn13G2 Nx=1
Xtcb1 tc_n l_p tceb vss npn13G2 Nx=1
Xtcb2 tc_p l_n tceb vss npn13G2 Nx=1
Xtciq tct vbn_on tcie vss npn13G2 Nx=1 m=2
Xtcir tcie vss vss rppd w=1u l=4u m=2
Cw_tc_p tc_p vss 10f ; wire estimate
Cw_tc_n tc_n vss 10f ; wire estimate
.ends fdmp_counter
