.subckt loop_filter vdd vdd_logic vss vcp vctrl preset vpreset

* r1 c1 zero
xr1 vcp nz vss rppd w=2u l=37.3u ; 4.85 kohm
xc1a nz vss cap_cmim w=69.7u l=69.7u ; ten plates of 7.3 pF, 73 pF
xc1b nz vss cap_cmim w=69.7u l=69.7u
xc1c nz vss cap_cmim w=69.7u l=69.7u
xc1d nz vss cap_cmim w=69.7u l=69.7u
xc1e nz vss cap_cmim w=69.7u l=69.7u
xc1f nz vss cap_cmim w=69.7u l=69.7u
xc1g nz vss cap_cmim w=69.7u l=69.7u
xc1h nz vss cap_cmim w=69.7u l=69.7u
xc1i nz vss cap_cmim w=69.7u l=69.7u
xc1j nz vss cap_cmim w=69.7u l=69.7u

* c2 pole
xc2 vcp vss cap_cmim w=51u l=51u ; 3.9 pF

* r3 c3 pole near 40 MHz alone, 30 MHz with the ring's gate load
xr3 vcp vctrl vss rppd w=1u l=15.3u ; 4 kohm
xc3 vctrl vss cap_cmim w=25.7u l=25.7u ; 1 pF, a quarter of c2

* preset level shift
xpinv_p pren preset vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpinv_n pren preset vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xls_n1 lsn preset vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xls_n2 lsp pren vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xls_p1 lsn lsp vdd vdd sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xls_p2 lsp lsn vdd vdd sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbn_p gon lsn vdd vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbn_n gon lsn vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbp_p gop lsp vdd vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbp_n gop lsp vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* preset switches
xtcp_n vcp gon vpreset vss sg13_hv_nmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xtcp_p vcp gop vpreset vdd sg13_hv_pmos w=20u l=0.45u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xtct_n vctrl gon vpreset vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtct_p vctrl gop vpreset vdd sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xtcz_n nz gon vpreset vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; c1 directly, since r1 c1 alone is too slow for the 0.5 V step at slow
xtcz_p nz gop vpreset vdd sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
.ends loop_filter
