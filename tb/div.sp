ring, prescaler and counters at the target frequency
.param band = 7
.param vctrl = 1.282
.param ramp_ns = 0.5
.param hold_ns = 6
.param stop_ns = 100
.param max_step_ps = 6.7
.param load_ff = 150
.param s0 = 4
.param s1 = 8
.param s2 = 1
.param s3 = 8
.param s4 = 8
.param s5 = 1
.param s6 = 1
.param s7 = 4
.param s8 = 8
.param s9 = 1
.param s10 = 4

.func bit0(code) = {code - 2*floor(code/2)}
.func bit1(code) = {floor(code/2) - 2*floor(code/4)}
.func bit2(code) = {floor(code/4) - 2*floor(code/8)}
.func bit3(code) = {floor(code/8) - 2*floor(code/16)}

* supplies ramp up, so the run starts from rest without an operating point
vsup vdd 0 pwl(0 0 {ramp_ns*1e-9} {vdd})
vlog vdd_logic 0 pwl(0 0 {ramp_ns*1e-9} {vdd_logic})
vss vss 0 0

* tail bias from the bias block at the corner, its settled vbn from tb/tail_bias.sp
.param vbn_v = 1.0
vvbn vbn 0 pwl(0 0 {ramp_ns*1e-9} {vbn_v})

* controls through a real source impedance
vvctrl vctrl_src 0 {vctrl}
rvctrl vctrl_src vctrl 1k
cvctrl vctrl 0 4p
ven en_src 0 pwl(0 0 {ramp_ns*1e-9} {vdd_logic})
ren en_src en 1k
vband0 band0_src 0 pwl(0 0 {ramp_ns*1e-9} {bit0(band)*vdd_logic})
vband1 band1_src 0 pwl(0 0 {ramp_ns*1e-9} {bit1(band)*vdd_logic})
vband2 band2_src 0 pwl(0 0 {ramp_ns*1e-9} {bit2(band)*vdd_logic})
vband3 band3_src 0 pwl(0 0 {ramp_ns*1e-9} {bit3(band)*vdd_logic})
rband0 band0_src band0 1k
rband1 band1_src band1 1k
rband2 band2_src band2 1k
rband3 band3_src band3 1k
vhold hold_src 0 pwl(0 0 {ramp_ns*1e-9} {vdd_logic} {hold_ns*1e-9} {vdd_logic} {hold_ns*1e-9 + 50e-12} 0)
rhold hold_src hold 1k

* oscillator with its output buffer
xring vdd vdd_logic vss vbn vctrl band0 band1 band2 band3 en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ring
xbuf vdd vdd_logic vss vbn en ph0 ph4 clkout_p clkout_n outbuf
cloadp clkout_p 0 {load_ff*1f}
cloadn clkout_n 0 {load_ff*1f}

* prescaler
xmux vdd vdd_logic vss vbn en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 mux_p mux_n phase_mux
xcnt vdd vdd_logic vss vbn en ph2 ph6 sel0 sel0_n hi_p hi_n mcs_lo_p mcs_lo_n carry_p carry_n tc_p tc_n fdmp_counter
xacc vdd vdd_logic vss vbn en hold fdmp_p fdmp_n mc_p mc_n sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel0_n
+ hi_p hi_n mcs_lo_p mcs_lo_n carry_p carry_n phase_acc
xret vdd vdd_logic vss vbn en mux_p mux_n tc_p tc_n fdmp_p fdmp_n retime

* counters and the mode control return
xcml2cmos vdd vdd_logic vss vbn en fdmp_p fdmp_n fdmp_cmos cml2cmos
xtspc vdd_logic vss fdmp_cmos s0 s1 s2 s3 hold mc fdiv tspc_div
xcmos2cml vdd vdd_logic vss vbn en mc mc_p mc_n cmos2cml
cfdiv fdiv 0 20f

* swallow values in step with fdiv
* a one-hot ring of flops clocked by fdiv marks the cycle, s0 during hold and s1 after the
* first fdiv edge, and each S bit sums the marks of the cycles that set it
aadc [fdiv hold] [dfdiv dhold] sadc
.model sadc adc_bridge(in_low=0.3 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
.model sdff d_dff(clk_delay=10e-12 set_delay=10e-12 reset_delay=10e-12 rise_delay=1e-12 fall_delay=1e-12)
astage0 dq10 dfdiv dhold NULL dq0 dqn0 sdff
astage1 dq0 dfdiv NULL dhold dq1 dqn1 sdff
astage2 dq1 dfdiv NULL dhold dq2 dqn2 sdff
astage3 dq2 dfdiv NULL dhold dq3 dqn3 sdff
astage4 dq3 dfdiv NULL dhold dq4 dqn4 sdff
astage5 dq4 dfdiv NULL dhold dq5 dqn5 sdff
astage6 dq5 dfdiv NULL dhold dq6 dqn6 sdff
astage7 dq6 dfdiv NULL dhold dq7 dqn7 sdff
astage8 dq7 dfdiv NULL dhold dq8 dqn8 sdff
astage9 dq8 dfdiv NULL dhold dq9 dqn9 sdff
astage10 dq9 dfdiv NULL dhold dq10 dqn10 sdff
.model smark dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=50e-12 t_fall=50e-12)
amark [dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10] [m0 m1 m2 m3 m4 m5 m6 m7 m8 m9 m10] smark
bs0 s0_src 0 v = {vdd_logic}*({bit0(s0)}*v(m0) + {bit0(s1)}*v(m1) + {bit0(s2)}*v(m2) + {bit0(s3)}*v(m3)
+ + {bit0(s4)}*v(m4) + {bit0(s5)}*v(m5) + {bit0(s6)}*v(m6) + {bit0(s7)}*v(m7) + {bit0(s8)}*v(m8)
+ + {bit0(s9)}*v(m9) + {bit0(s10)}*v(m10))
bs1 s1_src 0 v = {vdd_logic}*({bit1(s0)}*v(m0) + {bit1(s1)}*v(m1) + {bit1(s2)}*v(m2) + {bit1(s3)}*v(m3)
+ + {bit1(s4)}*v(m4) + {bit1(s5)}*v(m5) + {bit1(s6)}*v(m6) + {bit1(s7)}*v(m7) + {bit1(s8)}*v(m8)
+ + {bit1(s9)}*v(m9) + {bit1(s10)}*v(m10))
bs2 s2_src 0 v = {vdd_logic}*({bit2(s0)}*v(m0) + {bit2(s1)}*v(m1) + {bit2(s2)}*v(m2) + {bit2(s3)}*v(m3)
+ + {bit2(s4)}*v(m4) + {bit2(s5)}*v(m5) + {bit2(s6)}*v(m6) + {bit2(s7)}*v(m7) + {bit2(s8)}*v(m8)
+ + {bit2(s9)}*v(m9) + {bit2(s10)}*v(m10))
bs3 s3_src 0 v = {vdd_logic}*({bit3(s0)}*v(m0) + {bit3(s1)}*v(m1) + {bit3(s2)}*v(m2) + {bit3(s3)}*v(m3)
+ + {bit3(s4)}*v(m4) + {bit3(s5)}*v(m5) + {bit3(s6)}*v(m6) + {bit3(s7)}*v(m7) + {bit3(s8)}*v(m8)
+ + {bit3(s9)}*v(m9) + {bit3(s10)}*v(m10))
rs0 s0_src s0 1k
rs1 s1_src s1 1k
rs2 s2_src s2 1k
rs3 s3_src s3 1k

* known start: vctrl and the cascode bias of cmos2cml are preset on their capacitors, because the
* cascode divider takes about 10 ns to charge its capacitor and its tail saturates meanwhile
.ic v(vctrl)={vctrl} v(xcmos2cml.vcas)={0.62*vdd} v(xcmos2cml.xc_cas.1)={0.62*vdd}
* Newton tolerances above the defaults cut the iterations by 7 to 9% and moved no cycle ratio by
* more than 0.001 or margin by more than 0.1 ps
.options method=trap klu reltol=3e-3 abstol=1e-9 vntol=1e-5 chgtol=1e-13
.tran 1p {stop_ns*1e-9} 0 {max_step_ps*1e-12} uic
.save v(ph0) v(ph4) v(mux_p) v(mux_n) v(fdmp_p) v(fdmp_n) v(fdiv) v(tc_p) v(tc_n) v(fdmp_cmos) v(mc)
+ v(ph2) v(ph6) v(xcnt.t_p) v(xcnt.t_n) v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) v(sel6) v(sel7)

.control
set wr_singlescale
set wr_vecnames
run
rusage all
wrdata div.dat v(ph0) v(ph4) v(mux_p) v(mux_n) v(fdmp_p) v(fdmp_n) v(fdiv) v(tc_p) v(tc_n) v(fdmp_cmos) v(mc)
+ v(ph2) v(ph6) v(xcnt.t_p) v(xcnt.t_n) v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) v(sel6) v(sel7)
.endc
.end
