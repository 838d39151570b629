.subckt gimbalclock vdd vdd_logic vss refclk en en_osc en_cp hold_div hold_pfd preset preset_dn preset_up
+ band0 band1 band2 band3 code0 code1 s0 s1 s2 s3 fdiv vctrl drift_lo drift_hi clkout_p clkout_n

* references
xbias vdd vdd_logic vss en vbn iptat vpreset vth_lo vth_hi bias
xpreset vdd vdd_logic vss vbn vth_hi vpreset preset_dn preset_up vtarget preset_ref

* oscillator and output
xring vdd vdd_logic vss vbn vctrl band0 band1 band2 band3 en_osc ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ring
xoutbuf vdd vdd_logic vss vbn en_osc ph0 ph4 clkout_p clkout_n outbuf

* prescaler
xmux vdd vdd_logic vss vbn en_osc ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 mux_p mux_n phase_mux
xcounter vdd vdd_logic vss vbn en_osc ph2 ph6 sel0 sel0_n hi_p hi_n mcs_p mcs_n carry_p carry_n tc_p tc_n fdmp_counter
xacc vdd vdd_logic vss vbn en_osc hold_div fdmp_p fdmp_n mc_p mc_n sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ sel0_n hi_p hi_n mcs_p mcs_n carry_p carry_n phase_acc
xretime vdd vdd_logic vss vbn en_osc mux_p mux_n tc_p tc_n fdmp_p fdmp_n retime

* counters
xcml2cmos vdd vdd_logic vss vbn en_osc fdmp_p fdmp_n fdmp_cmos cml2cmos
xtspc vdd_logic vss fdmp_cmos s0 s1 s2 s3 hold_div mc fdiv tspc_div
xcmos2cml vdd vdd_logic vss vbn en_osc mc mc_p mc_n cmos2cml

* loop
xpfd vdd_logic vss refclk fdiv hold_pfd up dn pfd
xcp vdd vdd_logic vss iptat up dn en_cp code0 code1 vcp cp
xfilter vdd vdd_logic vss vcp vctrl preset vtarget loop_filter
xwindow vdd vdd_logic vss vbn vctrl vth_lo vth_hi drift_lo drift_hi window_comp
.ends gimbalclock
