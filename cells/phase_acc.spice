.subckt phase_acc vdd vdd_logic vss vbn en hold fdmp_p fdmp_n mc_p mc_n sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel0_n hi_p hi_n mcs_lo_p mcs_lo_n carry_p carry_n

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

* hold level shifter, rst swings 0 to about 0.4 v below vdd
Xli holdb hold vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xlp holdb hold vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xn1 xa hold vss vss sg13_hv_nmos w=4u l=0.45u as=1.2p ad=1.2p ps=8.6u pd=8.6u ; beats the pmos at 1.14 V gate drive
Xn2 xb holdb vss vss sg13_hv_nmos w=4u l=0.45u as=1.2p ad=1.2p ps=8.6u pd=8.6u
Xp1 xa xb vdd vdd sg13_hv_pmos w=0.5u l=1u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; weak keeper
Xp2 xb xa vdd vdd sg13_hv_pmos w=0.5u l=1u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xi1n xc xb vss vss sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xi1p xc xb vdd vdd sg13_hv_pmos w=4u l=0.45u as=1.2p ad=1.2p ps=8.6u pd=8.6u
Xi2n rst xc vss vss sg13_hv_nmos w=8u l=0.45u as=2.4p ad=2.4p ps=16.6u pd=16.6u ; fast release of eighteen reset bases
Xi2p rst xc rst_top rst_top sg13_hv_pmos w=8u l=0.45u as=2.4p ad=2.4p ps=16.6u pd=16.6u
* rst stops short of vdd, so the tails that it steers keep their vce below 1.6 v, and still
* clears the clock followers' high level by about 0.3 v
Xrst_drop vdd rst_top vss rppd w=0.5u l=13.5u ; 7 kohm, 0.14 of vdd over the pair
Xrst_bleed rst_top vss vss rppd w=0.5u l=82u ; 43 kohm, 50 ua, well above the reset base current
Cw_rst rst vss 15f ; wire estimate

* clock followers, the stronger pair for the mc flop and the carry registers
Xfp vdd fdmp_p ck_p vss npn13G2 Nx=1 ; one unit, ten clock bases
Xfptq0 fptq0_c vbn_on fpte0 vss npn13G2 Nx=1
Xfptq0d ck_p fptq0_c vss rppd w=1u l=5u ; 0.27 v off the collector at 200 ua
Xfptr0 fpte0 vss vss rppd w=1u l=4u
Xfn vdd fdmp_n ck_n vss npn13G2 Nx=1
Xfntq0 fntq0_c vbn_on fnte0 vss npn13G2 Nx=1
Xfntq0d ck_n fntq0_c vss rppd w=1u l=5u
Xfntr0 fnte0 vss vss rppd w=1u l=4u
Xgp vdd fdmp_p km_p vss npn13G2 Nx=1 ; 0.4 mA, eight clock bases on the carry path
Xgptq gptq_c vbn_on gpte vss npn13G2 Nx=1 m=2
Xgptqd km_p gptq_c vss rppd w=1u l=5u m=2
Xgptr gpte vss vss rppd w=1u l=4u m=2
Xgn vdd fdmp_n km_n vss npn13G2 Nx=1
Xgntq gntq_c vbn_on gnte vss npn13G2 Nx=1 m=2
Xgntqd km_n gntq_c vss rppd w=1u l=5u m=2
Xgntr gnte vss vss rppd w=1u l=4u m=2
Cw_ck_p ck_p vss 15f ; wire estimate
Cw_ck_n ck_n vss 15f ; wire estimate

* the one sample of mc, set during hold
Xfmalp vdd fmm_p vss rppd w=1u l=7.51u ; master one unit, slave 0.4 mA for the counter path
Xfmaln vdd fmm_n vss rppd w=1u l=7.51u
Xfmad1 fmm_n mc_p fmasd vss npn13G2 Nx=1
Xfmad2 fmm_p mc_n fmasd vss npn13G2 Nx=1
Xfmah1 fmm_n fmm_p fmash vss npn13G2 Nx=1
Xfmah2 fmm_p fmm_n fmash vss npn13G2 Nx=1
Xfmac1 fmasd km_n fmat vss npn13G2 Nx=1
Xfmac2 fmash km_p fmat vss npn13G2 Nx=1
Xfmars fmm_n rst fmat vss npn13G2 Nx=1
Xfmaiq0 fmat vbn_on fmaie0 vss npn13G2 Nx=1
Xfmair0 fmaie0 vss vss rppd w=1u l=4u
Xfmblp vdd mcs_p vss rppd w=1u l=3.62u
Xfmbln vdd mcs_n vss rppd w=1u l=3.62u
Xfmbd1 mcs_n fmm_p fmbsd vss npn13G2 Nx=1
Xfmbd2 mcs_p fmm_n fmbsd vss npn13G2 Nx=1
Xfmbh1 mcs_n mcs_p fmbsh vss npn13G2 Nx=1
Xfmbh2 mcs_p mcs_n fmbsh vss npn13G2 Nx=1
Xfmbc1 fmbsd km_p fmbt vss npn13G2 Nx=1
Xfmbc2 fmbsh km_n fmbt vss npn13G2 Nx=1
Xfmbrs mcs_n rst fmbt vss npn13G2 Nx=1
Xfmbiq fmbt vbn_on fmbie vss npn13G2 Nx=1 m=2
Xfmbir fmbie vss vss rppd w=1u l=4u m=2
Cw_mcs_p mcs_p vss 10f ; wire estimate
Cw_mcs_n mcs_n vss 10f ; wire estimate
* lower level mcs, shared with the counter's last gates
Xma vdd mcs_p mcs_lo_p vss npn13G2 Nx=1 ; one unit, eleven gate bases
Xmatq0 matq0_c vbn_on mate0 vss npn13G2 Nx=1
Xmatq0d mcs_lo_p matq0_c vss rppd w=1u l=5u
Xmatr0 mate0 vss vss rppd w=1u l=4u
Xmb vdd mcs_n mcs_lo_n vss npn13G2 Nx=1
Xmbtq0 mbtq0_c vbn_on mbte0 vss npn13G2 Nx=1
Xmbtq0d mcs_lo_n mbtq0_c vss rppd w=1u l=5u
Xmbtr0 mbte0 vss vss rppd w=1u l=4u
Cw_mcs_lo_p mcs_lo_p vss 10f ; wire estimate
Cw_mcs_lo_n mcs_lo_n vss 10f ; wire estimate

* one-hot phase register, holding the select of the edge just made
* hold loads r1 and sets mcs, so exactly sel0 is high
* r0, r6 and r7 feed the carry, so their slaves are faster
Xr0alp vdd r0m_p vss rppd w=1u l=15.29u ; master 110 uA into 4 kohm, slave one unit into 2 kohm
Xr0aln vdd r0m_n vss rppd w=1u l=15.29u
Xr0ad1 r0m_n sel0 r0asd vss npn13G2 Nx=1
Xr0ad2 r0m_p sel0_n r0asd vss npn13G2 Nx=1
Xr0ah1 r0m_n r0m_p r0ash vss npn13G2 Nx=1
Xr0ah2 r0m_p r0m_n r0ash vss npn13G2 Nx=1
Xr0ac1 r0asd km_n r0at vss npn13G2 Nx=1
Xr0ac2 r0ash km_p r0at vss npn13G2 Nx=1
Xr0ars r0m_p rst r0at vss npn13G2 Nx=1
Xr0aiq r0at vbn_on r0aie vss npn13G2 Nx=1
Xr0air r0aie vss vss rppd w=1u l=8u
Xr0blp vdd r0_p vss rppd w=1u l=7.51u
Xr0bln vdd r0_n vss rppd w=1u l=7.51u
Xr0bd1 r0_n r0m_p r0bsd vss npn13G2 Nx=1
Xr0bd2 r0_p r0m_n r0bsd vss npn13G2 Nx=1
Xr0bh1 r0_n r0_p r0bsh vss npn13G2 Nx=1
Xr0bh2 r0_p r0_n r0bsh vss npn13G2 Nx=1
Xr0bc1 r0bsd km_p r0bt vss npn13G2 Nx=1
Xr0bc2 r0bsh km_n r0bt vss npn13G2 Nx=1
Xr0brs r0_p rst r0bt vss npn13G2 Nx=1
Xr0biq0 r0bt vbn_on r0bie0 vss npn13G2 Nx=1
Xr0bir0 r0bie0 vss vss rppd w=1u l=4u
Xr1alp vdd r1m_p vss rppd w=1u l=15.29u ; 110 uA, 0.45 V into 4 kohm
Xr1aln vdd r1m_n vss rppd w=1u l=15.29u
Xr1ad1 r1m_n sel1 r1asd vss npn13G2 Nx=1
Xr1ad2 r1m_p sb1 r1asd vss npn13G2 Nx=1
Xr1ah1 r1m_n r1m_p r1ash vss npn13G2 Nx=1
Xr1ah2 r1m_p r1m_n r1ash vss npn13G2 Nx=1
Xr1ac1 r1asd ck_n r1at vss npn13G2 Nx=1
Xr1ac2 r1ash ck_p r1at vss npn13G2 Nx=1
Xr1ars r1m_n rst r1at vss npn13G2 Nx=1
Xr1aiq r1at vbn_on r1aie vss npn13G2 Nx=1
Xr1air r1aie vss vss rppd w=1u l=8u
Xr1blp vdd r1_p vss rppd w=1u l=15.29u
Xr1bln vdd r1_n vss rppd w=1u l=15.29u
Xr1bd1 r1_n r1m_p r1bsd vss npn13G2 Nx=1
Xr1bd2 r1_p r1m_n r1bsd vss npn13G2 Nx=1
Xr1bh1 r1_n r1_p r1bsh vss npn13G2 Nx=1
Xr1bh2 r1_p r1_n r1bsh vss npn13G2 Nx=1
Xr1bc1 r1bsd ck_p r1bt vss npn13G2 Nx=1
Xr1bc2 r1bsh ck_n r1bt vss npn13G2 Nx=1
Xr1brs r1_n rst r1bt vss npn13G2 Nx=1
Xr1biq r1bt vbn_on r1bie vss npn13G2 Nx=1
Xr1bir r1bie vss vss rppd w=1u l=8u
Xr2alp vdd r2m_p vss rppd w=1u l=15.29u
Xr2aln vdd r2m_n vss rppd w=1u l=15.29u
Xr2ad1 r2m_n sel2 r2asd vss npn13G2 Nx=1
Xr2ad2 r2m_p sb2 r2asd vss npn13G2 Nx=1
Xr2ah1 r2m_n r2m_p r2ash vss npn13G2 Nx=1
Xr2ah2 r2m_p r2m_n r2ash vss npn13G2 Nx=1
Xr2ac1 r2asd ck_n r2at vss npn13G2 Nx=1
Xr2ac2 r2ash ck_p r2at vss npn13G2 Nx=1
Xr2ars r2m_p rst r2at vss npn13G2 Nx=1
Xr2aiq r2at vbn_on r2aie vss npn13G2 Nx=1
Xr2air r2aie vss vss rppd w=1u l=8u
Xr2blp vdd r2_p vss rppd w=1u l=15.29u
Xr2bln vdd r2_n vss rppd w=1u l=15.29u
Xr2bd1 r2_n r2m_p r2bsd vss npn13G2 Nx=1
Xr2bd2 r2_p r2m_n r2bsd vss npn13G2 Nx=1
Xr2bh1 r2_n r2_p r2bsh vss npn13G2 Nx=1
Xr2bh2 r2_p r2_n r2bsh vss npn13G2 Nx=1
Xr2bc1 r2bsd ck_p r2bt vss npn13G2 Nx=1
Xr2bc2 r2bsh ck_n r2bt vss npn13G2 Nx=1
Xr2brs r2_p rst r2bt vss npn13G2 Nx=1
Xr2biq r2bt vbn_on r2bie vss npn13G2 Nx=1
Xr2bir r2bie vss vss rppd w=1u l=8u
Xr3alp vdd r3m_p vss rppd w=1u l=15.29u
Xr3aln vdd r3m_n vss rppd w=1u l=15.29u
Xr3ad1 r3m_n sel3 r3asd vss npn13G2 Nx=1
Xr3ad2 r3m_p sb3 r3asd vss npn13G2 Nx=1
Xr3ah1 r3m_n r3m_p r3ash vss npn13G2 Nx=1
Xr3ah2 r3m_p r3m_n r3ash vss npn13G2 Nx=1
Xr3ac1 r3asd ck_n r3at vss npn13G2 Nx=1
Xr3ac2 r3ash ck_p r3at vss npn13G2 Nx=1
Xr3ars r3m_p rst r3at vss npn13G2 Nx=1
Xr3aiq r3at vbn_on r3aie vss npn13G2 Nx=1
Xr3air r3aie vss vss rppd w=1u l=8u
Xr3blp vdd r3_p vss rppd w=1u l=15.29u
Xr3bln vdd r3_n vss rppd w=1u l=15.29u
Xr3bd1 r3_n r3m_p r3bsd vss npn13G2 Nx=1
Xr3bd2 r3_p r3m_n r3bsd vss npn13G2 Nx=1
Xr3bh1 r3_n r3_p r3bsh vss npn13G2 Nx=1
Xr3bh2 r3_p r3_n r3bsh vss npn13G2 Nx=1
Xr3bc1 r3bsd ck_p r3bt vss npn13G2 Nx=1
Xr3bc2 r3bsh ck_n r3bt vss npn13G2 Nx=1
Xr3brs r3_p rst r3bt vss npn13G2 Nx=1
Xr3biq r3bt vbn_on r3bie vss npn13G2 Nx=1
Xr3bir r3bie vss vss rppd w=1u l=8u
Xr4alp vdd r4m_p vss rppd w=1u l=15.29u
Xr4aln vdd r4m_n vss rppd w=1u l=15.29u
Xr4ad1 r4m_n sel4 r4asd vss npn13G2 Nx=1
Xr4ad2 r4m_p sb4 r4asd vss npn13G2 Nx=1
Xr4ah1 r4m_n r4m_p r4ash vss npn13G2 Nx=1
Xr4ah2 r4m_p r4m_n r4ash vss npn13G2 Nx=1
Xr4ac1 r4asd ck_n r4at vss npn13G2 Nx=1
Xr4ac2 r4ash ck_p r4at vss npn13G2 Nx=1
Xr4ars r4m_p rst r4at vss npn13G2 Nx=1
Xr4aiq r4at vbn_on r4aie vss npn13G2 Nx=1
Xr4air r4aie vss vss rppd w=1u l=8u
Xr4blp vdd r4_p vss rppd w=1u l=15.29u
Xr4bln vdd r4_n vss rppd w=1u l=15.29u
Xr4bd1 r4_n r4m_p r4bsd vss npn13G2 Nx=1
Xr4bd2 r4_p r4m_n r4bsd vss npn13G2 Nx=1
Xr4bh1 r4_n r4_p r4bsh vss npn13G2 Nx=1
Xr4bh2 r4_p r4_n r4bsh vss npn13G2 Nx=1
Xr4bc1 r4bsd ck_p r4bt vss npn13G2 Nx=1
Xr4bc2 r4bsh ck_n r4bt vss npn13G2 Nx=1
Xr4brs r4_p rst r4bt vss npn13G2 Nx=1
Xr4biq r4bt vbn_on r4bie vss npn13G2 Nx=1
Xr4bir r4bie vss vss rppd w=1u l=8u
Xr5alp vdd r5m_p vss rppd w=1u l=15.29u
Xr5aln vdd r5m_n vss rppd w=1u l=15.29u
Xr5ad1 r5m_n sel5 r5asd vss npn13G2 Nx=1
Xr5ad2 r5m_p sb5 r5asd vss npn13G2 Nx=1
Xr5ah1 r5m_n r5m_p r5ash vss npn13G2 Nx=1
Xr5ah2 r5m_p r5m_n r5ash vss npn13G2 Nx=1
Xr5ac1 r5asd ck_n r5at vss npn13G2 Nx=1
Xr5ac2 r5ash ck_p r5at vss npn13G2 Nx=1
Xr5ars r5m_p rst r5at vss npn13G2 Nx=1
Xr5aiq r5at vbn_on r5aie vss npn13G2 Nx=1
Xr5air r5aie vss vss rppd w=1u l=8u
Xr5blp vdd r5_p vss rppd w=1u l=15.29u
Xr5bln vdd r5_n vss rppd w=1u l=15.29u
Xr5bd1 r5_n r5m_p r5bsd vss npn13G2 Nx=1
Xr5bd2 r5_p r5m_n r5bsd vss npn13G2 Nx=1
Xr5bh1 r5_n r5_p r5bsh vss npn13G2 Nx=1
Xr5bh2 r5_p r5_n r5bsh vss npn13G2 Nx=1
Xr5bc1 r5bsd ck_p r5bt vss npn13G2 Nx=1
Xr5bc2 r5bsh ck_n r5bt vss npn13G2 Nx=1
Xr5brs r5_p rst r5bt vss npn13G2 Nx=1
Xr5biq r5bt vbn_on r5bie vss npn13G2 Nx=1
Xr5bir r5bie vss vss rppd w=1u l=8u
Xr6alp vdd r6m_p vss rppd w=1u l=15.29u
Xr6aln vdd r6m_n vss rppd w=1u l=15.29u
Xr6ad1 r6m_n sel6 r6asd vss npn13G2 Nx=1
Xr6ad2 r6m_p sb6 r6asd vss npn13G2 Nx=1
Xr6ah1 r6m_n r6m_p r6ash vss npn13G2 Nx=1
Xr6ah2 r6m_p r6m_n r6ash vss npn13G2 Nx=1
Xr6ac1 r6asd km_n r6at vss npn13G2 Nx=1
Xr6ac2 r6ash km_p r6at vss npn13G2 Nx=1
Xr6ars r6m_p rst r6at vss npn13G2 Nx=1
Xr6aiq r6at vbn_on r6aie vss npn13G2 Nx=1
Xr6air r6aie vss vss rppd w=1u l=8u
Xr6blp vdd r6_p vss rppd w=1u l=7.51u
Xr6bln vdd r6_n vss rppd w=1u l=7.51u
Xr6bd1 r6_n r6m_p r6bsd vss npn13G2 Nx=1
Xr6bd2 r6_p r6m_n r6bsd vss npn13G2 Nx=1
Xr6bh1 r6_n r6_p r6bsh vss npn13G2 Nx=1
Xr6bh2 r6_p r6_n r6bsh vss npn13G2 Nx=1
Xr6bc1 r6bsd km_p r6bt vss npn13G2 Nx=1
Xr6bc2 r6bsh km_n r6bt vss npn13G2 Nx=1
Xr6brs r6_p rst r6bt vss npn13G2 Nx=1
Xr6biq0 r6bt vbn_on r6bie0 vss npn13G2 Nx=1
Xr6bir0 r6bie0 vss vss rppd w=1u l=4u
Xr7alp vdd r7m_p vss rppd w=1u l=15.29u
Xr7aln vdd r7m_n vss rppd w=1u l=15.29u
Xr7ad1 r7m_n sel7 r7asd vss npn13G2 Nx=1
Xr7ad2 r7m_p sb7 r7asd vss npn13G2 Nx=1
Xr7ah1 r7m_n r7m_p r7ash vss npn13G2 Nx=1
Xr7ah2 r7m_p r7m_n r7ash vss npn13G2 Nx=1
Xr7ac1 r7asd km_n r7at vss npn13G2 Nx=1
Xr7ac2 r7ash km_p r7at vss npn13G2 Nx=1
Xr7ars r7m_p rst r7at vss npn13G2 Nx=1
Xr7aiq r7at vbn_on r7aie vss npn13G2 Nx=1
Xr7air r7aie vss vss rppd w=1u l=8u
Xr7blp vdd r7_p vss rppd w=1u l=7.51u
Xr7bln vdd r7_n vss rppd w=1u l=7.51u
Xr7bd1 r7_n r7m_p r7bsd vss npn13G2 Nx=1
Xr7bd2 r7_p r7m_n r7bsd vss npn13G2 Nx=1
Xr7bh1 r7_n r7_p r7bsh vss npn13G2 Nx=1
Xr7bh2 r7_p r7_n r7bsh vss npn13G2 Nx=1
Xr7bc1 r7bsd km_p r7bt vss npn13G2 Nx=1
Xr7bc2 r7bsh km_n r7bt vss npn13G2 Nx=1
Xr7brs r7_p rst r7bt vss npn13G2 Nx=1
Xr7biq0 r7bt vbn_on r7bie0 vss npn13G2 Nx=1
Xr7bir0 r7bie0 vss vss rppd w=1u l=4u

* next select: p + 7 takes r of j + 1, p + 2 takes r of j - 2
Xs0lp vdd sel0 vss rppd w=1u l=7.51u ; one unit, 0.4 V into 2 kohm
Xs0ln vdd sel0_n vss rppd w=1u l=7.51u
Xs0sa s0ea mcs_lo_p s0t vss npn13G2 Nx=1
Xs0a1 sel0_n r1_p s0ea vss npn13G2 Nx=1
Xs0a2 sel0 r1_n s0ea vss npn13G2 Nx=1
Xs0sb s0eb mcs_lo_n s0t vss npn13G2 Nx=1
Xs0b1 sel0_n r6_p s0eb vss npn13G2 Nx=1
Xs0b2 sel0 r6_n s0eb vss npn13G2 Nx=1
Xs0iq0 s0t vbn_on s0ie0 vss npn13G2 Nx=1
Xs0ir0 s0ie0 vss vss rppd w=1u l=4u
Cw_sel0 sel0 vss 10f ; wire estimate
Xs1lp vdd sel1 vss rppd w=1u l=7.51u
Xs1ln vdd sb1 vss rppd w=1u l=7.51u
Xs1sa s1ea mcs_lo_p s1t vss npn13G2 Nx=1
Xs1a1 sb1 r2_p s1ea vss npn13G2 Nx=1
Xs1a2 sel1 r2_n s1ea vss npn13G2 Nx=1
Xs1sb s1eb mcs_lo_n s1t vss npn13G2 Nx=1
Xs1b1 sb1 r7_p s1eb vss npn13G2 Nx=1
Xs1b2 sel1 r7_n s1eb vss npn13G2 Nx=1
Xs1iq0 s1t vbn_on s1ie0 vss npn13G2 Nx=1
Xs1ir0 s1ie0 vss vss rppd w=1u l=4u
Cw_sel1 sel1 vss 10f ; wire estimate
Xs2lp vdd sel2 vss rppd w=1u l=7.51u
Xs2ln vdd sb2 vss rppd w=1u l=7.51u
Xs2sa s2ea mcs_lo_p s2t vss npn13G2 Nx=1
Xs2a1 sb2 r3_p s2ea vss npn13G2 Nx=1
Xs2a2 sel2 r3_n s2ea vss npn13G2 Nx=1
Xs2sb s2eb mcs_lo_n s2t vss npn13G2 Nx=1
Xs2b1 sb2 r0_p s2eb vss npn13G2 Nx=1
Xs2b2 sel2 r0_n s2eb vss npn13G2 Nx=1
Xs2iq0 s2t vbn_on s2ie0 vss npn13G2 Nx=1
Xs2ir0 s2ie0 vss vss rppd w=1u l=4u
Cw_sel2 sel2 vss 10f ; wire estimate
Xs3lp vdd sel3 vss rppd w=1u l=7.51u
Xs3ln vdd sb3 vss rppd w=1u l=7.51u
Xs3sa s3ea mcs_lo_p s3t vss npn13G2 Nx=1
Xs3a1 sb3 r4_p s3ea vss npn13G2 Nx=1
Xs3a2 sel3 r4_n s3ea vss npn13G2 Nx=1
Xs3sb s3eb mcs_lo_n s3t vss npn13G2 Nx=1
Xs3b1 sb3 r1_p s3eb vss npn13G2 Nx=1
Xs3b2 sel3 r1_n s3eb vss npn13G2 Nx=1
Xs3iq0 s3t vbn_on s3ie0 vss npn13G2 Nx=1
Xs3ir0 s3ie0 vss vss rppd w=1u l=4u
Cw_sel3 sel3 vss 10f ; wire estimate
Xs4lp vdd sel4 vss rppd w=1u l=7.51u
Xs4ln vdd sb4 vss rppd w=1u l=7.51u
Xs4sa s4ea mcs_lo_p s4t vss npn13G2 Nx=1
Xs4a1 sb4 r5_p s4ea vss npn13G2 Nx=1
Xs4a2 sel4 r5_n s4ea vss npn13G2 Nx=1
Xs4sb s4eb mcs_lo_n s4t vss npn13G2 Nx=1
Xs4b1 sb4 r2_p s4eb vss npn13G2 Nx=1
Xs4b2 sel4 r2_n s4eb vss npn13G2 Nx=1
Xs4iq0 s4t vbn_on s4ie0 vss npn13G2 Nx=1
Xs4ir0 s4ie0 vss vss rppd w=1u l=4u
Cw_sel4 sel4 vss 10f ; wire estimate
Xs5lp vdd sel5 vss rppd w=1u l=7.51u
Xs5ln vdd sb5 vss rppd w=1u l=7.51u
Xs5sa s5ea mcs_lo_p s5t vss npn13G2 Nx=1
Xs5a1 sb5 r6_p s5ea vss npn13G2 Nx=1
Xs5a2 sel5 r6_n s5ea vss npn13G2 Nx=1
Xs5sb s5eb mcs_lo_n s5t vss npn13G2 Nx=1
Xs5b1 sb5 r3_p s5eb vss npn13G2 Nx=1
Xs5b2 sel5 r3_n s5eb vss npn13G2 Nx=1
Xs5iq0 s5t vbn_on s5ie0 vss npn13G2 Nx=1
Xs5ir0 s5ie0 vss vss rppd w=1u l=4u
Cw_sel5 sel5 vss 10f ; wire estimate
Xs6lp vdd sel6 vss rppd w=1u l=7.51u
Xs6ln vdd sb6 vss rppd w=1u l=7.51u
Xs6sa s6ea mcs_lo_p s6t vss npn13G2 Nx=1
Xs6a1 sb6 r7_p s6ea vss npn13G2 Nx=1
Xs6a2 sel6 r7_n s6ea vss npn13G2 Nx=1
Xs6sb s6eb mcs_lo_n s6t vss npn13G2 Nx=1
Xs6b1 sb6 r4_p s6eb vss npn13G2 Nx=1
Xs6b2 sel6 r4_n s6eb vss npn13G2 Nx=1
Xs6iq0 s6t vbn_on s6ie0 vss npn13G2 Nx=1
Xs6ir0 s6ie0 vss vss rppd w=1u l=4u
Cw_sel6 sel6 vss 10f ; wire estimate
Xs7lp vdd sel7 vss rppd w=1u l=7.51u
Xs7ln vdd sb7 vss rppd w=1u l=7.51u
Xs7sa s7ea mcs_lo_p s7t vss npn13G2 Nx=1
Xs7a1 sb7 r0_p s7ea vss npn13G2 Nx=1
Xs7a2 sel7 r0_n s7ea vss npn13G2 Nx=1
Xs7sb s7eb mcs_lo_n s7t vss npn13G2 Nx=1
Xs7b1 sb7 r5_p s7eb vss npn13G2 Nx=1
Xs7b2 sel7 r5_n s7eb vss npn13G2 Nx=1
Xs7iq0 s7t vbn_on s7ie0 vss npn13G2 Nx=1
Xs7ir0 s7ie0 vss vss rppd w=1u l=4u
Cw_sel7 sel7 vss 10f ; wire estimate

* half select, high for phases 4 to 7
* one base on every select, so the eight selects stay equally loaded
Xhp vdd hi_p vss rppd w=1u l=7.51u ; one unit, 0.4 V into 2 kohm
Xhn vdd hi_n vss rppd w=1u l=7.51u
Xh0 hi_p sel0 ht vss npn13G2 Nx=1
Xh1 hi_p sel1 ht vss npn13G2 Nx=1
Xh2 hi_p sel2 ht vss npn13G2 Nx=1
Xh3 hi_p sel3 ht vss npn13G2 Nx=1
Xh4 hi_n sel4 ht vss npn13G2 Nx=1
Xh5 hi_n sel5 ht vss npn13G2 Nx=1
Xh6 hi_n sel6 ht vss npn13G2 Nx=1
Xh7 hi_n sel7 ht vss npn13G2 Nx=1
Xhiq0 hiq0_c vbn_on hie0 vss npn13G2 Nx=1
Xhiq0d ht hiq0_c vss rppd w=1u l=5u
Xhir0 hie0 vss vss rppd w=1u l=4u
Cw_hi_p hi_p vss 10f ; wire estimate
Cw_hi_n hi_n vss 10f ; wire estimate

* carry: p >= 1 for d = 7, p >= 6 for d = 2
Xcp vdd carry_p vss rppd w=1u l=7.51u ; one unit, 2 kohm
Xcn vdd carry_n vss rppd w=1u l=7.51u
Xcsa cea mcs_lo_p ct vss npn13G2 Nx=1
Xca1 carry_p r0_p cea vss npn13G2 Nx=1
Xca2 carry_n r0_n cea vss npn13G2 Nx=1
Xcsb ceb mcs_lo_n ct vss npn13G2 Nx=1
Xcb6 carry_n r6_p ceb vss npn13G2 Nx=1
Xcb7 carry_n r7_p ceb vss npn13G2 Nx=1
Xcbr carry_p vref ceb vss npn13G2 Nx=1
Xciq0 ct vbn_on cie0 vss npn13G2 Nx=1
Xcir0 cie0 vss vss rppd w=1u l=4u
Cw_carry_p carry_p vss 10f ; wire estimate
Cw_carry_n carry_n vss 10f ; wire estimate
Xrr vdd vref vss rppd w=1u l=7.51u ; half the 4 kohm register swing at 110 uA
Xirq irq_c vbn_on ire vss npn13G2 Nx=1
Xirqd vref irq_c vss rppd w=1u l=31u ; 0.9 v off the collector, which sits at vref
Xirr ire vss vss rppd w=1u l=8u
.ends phase_acc
