model bench: divider latency with the prescaler driven by eight phase sources
* run by tb/model.py; sources in place of the ring, so the run costs little
.param freq = 2.97e9
.param swing = 0.4
.param source_ohm = 470
.param swallow = 4
.param ramp_ns = 0.5
.param release_ns = 2
.param stop_ns = 4.5
.param max_step_ps = 6.7

.func bit(value, k) = {floor(value / 2**k) - 2 * floor(value / 2**(k + 1))}

* supplies ramp up, so the run starts from rest without an operating point
vsup vdd 0 pwl(0 0 {ramp_ns * 1e-9} {vdd})
vlog vdd_logic 0 pwl(0 0 {ramp_ns * 1e-9} {vdd_logic})

* tail bias: the bench sets vbn from the bias block at the corner, settled with the chip's tails
* as its load in a run of its own
.param vbn_v = 1.0
vvbn vbn 0 pwl(0 0 {ramp_ns * 1e-9} {vbn_v})

* ring phases, ph k lagging ph0 by k eighths of a cycle, through the ring load's resistance
vph0 ph0_src 0 sin({vdd - swing / 2} {swing / 2} {freq} 0 0 0)
vph1 ph1_src 0 sin({vdd - swing / 2} {swing / 2} {freq} 0 0 -45)
vph2 ph2_src 0 sin({vdd - swing / 2} {swing / 2} {freq} 0 0 -90)
vph3 ph3_src 0 sin({vdd - swing / 2} {swing / 2} {freq} 0 0 -135)
vph4 ph4_src 0 sin({vdd - swing / 2} {swing / 2} {freq} 0 0 -180)
vph5 ph5_src 0 sin({vdd - swing / 2} {swing / 2} {freq} 0 0 -225)
vph6 ph6_src 0 sin({vdd - swing / 2} {swing / 2} {freq} 0 0 -270)
vph7 ph7_src 0 sin({vdd - swing / 2} {swing / 2} {freq} 0 0 -315)
rph0 ph0_src ph0 {source_ohm}
rph1 ph1_src ph1 {source_ohm}
rph2 ph2_src ph2 {source_ohm}
rph3 ph3_src ph3 {source_ohm}
rph4 ph4_src ph4 {source_ohm}
rph5 ph5_src ph5 {source_ohm}
rph6 ph6_src ph6 {source_ohm}
rph7 ph7_src ph7 {source_ohm}

* controls through a real source impedance; the dividers and the pfd leave reset together
ven en_src 0 pwl(0 0 {ramp_ns * 1e-9} {vdd_logic})
ren en_src en 1k
vhold hold_src 0 pwl(0 0 {ramp_ns * 1e-9} {vdd_logic} {release_ns * 1e-9} {vdd_logic} {release_ns * 1e-9 + 50e-12} 0)
rhold hold_src hold 1k
vref refclk_src 0 0
rref refclk_src refclk 1k
vs0 s0_src 0 {bit(swallow, 0) * vdd_logic}
vs1 s1_src 0 {bit(swallow, 1) * vdd_logic}
vs2 s2_src 0 {bit(swallow, 2) * vdd_logic}
vs3 s3_src 0 {bit(swallow, 3) * vdd_logic}
rs0 s0_src s0 1k
rs1 s1_src s1 1k
rs2 s2_src s2 1k
rs3 s3_src s3 1k

* prescaler
xmux vdd vdd_logic 0 vbn en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 mux_p mux_n phase_mux
xcounter vdd vdd_logic 0 vbn en ph2 ph6 sel0 sel0_n hi_p hi_n mcs_p mcs_n carry_p carry_n tc_p tc_n fdmp_counter
xacc vdd vdd_logic 0 vbn en hold fdmp_p fdmp_n mc_p mc_n sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ sel0_n hi_p hi_n mcs_p mcs_n carry_p carry_n phase_acc
xretime vdd vdd_logic 0 vbn en mux_p mux_n tc_p tc_n fdmp_p fdmp_n retime

* counters, and the pfd and logic as the load on fdiv
xcml2cmos vdd vdd_logic 0 vbn en fdmp_p fdmp_n fdmp_cmos cml2cmos
xtspc vdd_logic 0 fdmp_cmos s0 s1 s2 s3 hold mc fdiv tspc_div
xcmos2cml vdd vdd_logic 0 vbn en mc mc_p mc_n cmos2cml
xpfd vdd_logic 0 refclk fdiv hold up dn pfd
cfdiv fdiv 0 20f

* known start: the cascode bias of cmos2cml is preset on its capacitor, because its divider takes
* about 10 ns to charge it
.ic v(xcmos2cml.vcas)={0.62*vdd} v(xcmos2cml.xc_cas.1)={0.62*vdd}
* Newton tolerances above the defaults cut the run's cost by a quarter and moved the latency by
* under 0.01 ps at tt
.options method=trap klu reltol=3e-3 abstol=1e-9 vntol=1e-5 chgtol=1e-13
.tran 1p {stop_ns * 1e-9} 0 {max_step_ps * 1e-12} uic
.save v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(mux_p) v(mux_n) v(fdmp_p) v(fdmp_n)
+ v(fdiv) v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) v(sel6) v(sel7)

.control
set wr_singlescale
set wr_vecnames
run
wrdata latency.dat v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(mux_p) v(mux_n) v(fdmp_p) v(fdmp_n) v(fdiv) v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) v(sel6) v(sel7)
rusage time
.endc
.end
