ratings: settled state of the prescaler and level converters with the bias block feeding vbn, enable on
* run by tb/ratings.py; the ring phases are held at one instant of the cycle, so after the supplies
* ramp every block settles to a static state, whose last time point stands for the operating point
.param vctrl = 1.2
.param swing = 0.4
.param ramp_ns = 2
.param settle_ns = 80
.param window_ns = 10
.param max_step_ns = 0.2

* supplies and controls
vsup vdd 0 pwl(0 0 {ramp_ns*1e-9} {vdd})
vlog vdd_logic 0 pwl(0 0 {ramp_ns*1e-9} {vdd_logic})
ven en_src 0 pwl(0 0 {ramp_ns*1e-9} {vdd_logic})
ren en_src en 1k
vhold hold_src 0 pwl(0 0 {ramp_ns*1e-9} {vdd_logic})
rhold hold_src hold 1k
vmc mc_src 0 pwl(0 0 {ramp_ns*1e-9} {vdd_logic})
rmc mc_src mc 1k
vvctrl vctrl 0 {vctrl}

* references, with the pump's sink held at its working level
xbias vdd vdd_logic 0 en vbn iptat vpreset vth_lo vth_hi bias
vipump iptat 0 1.2
xwin vdd vdd_logic 0 vbn vctrl vth_lo vth_hi drift_lo drift_hi window_comp

* ring phases at one instant, ph0 to ph3 high, through the ring load's resistance
vph0 ph0_src 0 pwl(0 0 {ramp_ns*1e-9} {vdd})
vph1 ph1_src 0 pwl(0 0 {ramp_ns*1e-9} {vdd})
vph2 ph2_src 0 pwl(0 0 {ramp_ns*1e-9} {vdd})
vph3 ph3_src 0 pwl(0 0 {ramp_ns*1e-9} {vdd})
vph4 ph4_src 0 pwl(0 0 {ramp_ns*1e-9} {vdd - swing})
vph5 ph5_src 0 pwl(0 0 {ramp_ns*1e-9} {vdd - swing})
vph6 ph6_src 0 pwl(0 0 {ramp_ns*1e-9} {vdd - swing})
vph7 ph7_src 0 pwl(0 0 {ramp_ns*1e-9} {vdd - swing})
rph0 ph0_src ph0 470
rph1 ph1_src ph1 470
rph2 ph2_src ph2 470
rph3 ph3_src ph3 470
rph4 ph4_src ph4 470
rph5 ph5_src ph5 470
rph6 ph6_src ph6 470
rph7 ph7_src ph7 470

* 1 ua off one side of every latch, so that none rests at its balanced point
itip_xcnt_fam_p xcnt.fam_p 0 1u
itip_xcnt_a_p xcnt.a_p 0 1u
itip_xcnt_fbm_p xcnt.fbm_p 0 1u
itip_xcnt_b_p xcnt.b_p 0 1u
itip_xcnt_fzm_p xcnt.fzm_p 0 1u
itip_xcnt_z_p xcnt.z_p 0 1u
itip_xcnt_t_p xcnt.t_p 0 1u
itip_xcnt_lm_p xcnt.lm_p 0 1u
itip_xcnt_l_p xcnt.l_p 0 1u
itip_xret_rm_p xret.rm_p 0 1u
itip_fdmp_p fdmp_p 0 1u
itip_xacc_fmm_p xacc.fmm_p 0 1u
itip_xacc_mcs_p xacc.mcs_p 0 1u
itip_xacc_r0m_p xacc.r0m_p 0 1u
itip_xacc_r1m_p xacc.r1m_p 0 1u
itip_xacc_r2m_p xacc.r2m_p 0 1u
itip_xacc_r3m_p xacc.r3m_p 0 1u
itip_xacc_r4m_p xacc.r4m_p 0 1u
itip_xacc_r5m_p xacc.r5m_p 0 1u
itip_xacc_r6m_p xacc.r6m_p 0 1u
itip_xacc_r7m_p xacc.r7m_p 0 1u
itip_xacc_r0_p xacc.r0_p 0 1u
itip_xacc_r1_p xacc.r1_p 0 1u
itip_xacc_r2_p xacc.r2_p 0 1u
itip_xacc_r3_p xacc.r3_p 0 1u
itip_xacc_r4_p xacc.r4_p 0 1u
itip_xacc_r5_p xacc.r5_p 0 1u
itip_xacc_r6_p xacc.r6_p 0 1u
itip_xacc_r7_p xacc.r7_p 0 1u

* prescaler, held as the dividers hold it
xmux vdd vdd_logic 0 vbn en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 mux_p mux_n phase_mux
xcnt vdd vdd_logic 0 vbn en ph2 ph6 sel0 sel0_n hi_p hi_n mcs_lo_p mcs_lo_n carry_p carry_n tc_p tc_n fdmp_counter
xacc vdd vdd_logic 0 vbn en hold fdmp_p fdmp_n mc_p mc_n sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel0_n
+ hi_p hi_n mcs_lo_p mcs_lo_n carry_p carry_n phase_acc
xret vdd vdd_logic 0 vbn en mux_p mux_n tc_p tc_n fdmp_p fdmp_n retime

* level converters
xcml2cmos vdd vdd_logic 0 vbn en fdmp_p fdmp_n fdmp_cmos cml2cmos
cfdmp fdmp_cmos 0 40f
xcmos2cml vdd vdd_logic 0 vbn en mc mc_p mc_n cmos2cml

* the cascode bias of cmos2cml is preset on its capacitor, as in the div deck, because its tail
* saturates while the divider charges it
.ic v(xcmos2cml.vcas)={0.62*vdd} v(xcmos2cml.xc_cas.1)={0.62*vdd}
* gear and short steps: with trap, or with 1 ns steps, the saturated cmos2cml tail stopped the
* run on a time step too small
.options savecurrents klu method=gear
.tran 50p {settle_ns*1e-9} {(settle_ns - window_ns)*1e-9} {max_step_ns*1e-9} uic

.control
set filetype=ascii
run
write ratings.raw

* the bias must have settled over the saved window
let last = length(time) - 1
let vbn_drift_mv = (v(vbn)[last] - v(vbn)[0]) * 1000
print vbn_drift_mv
listing e > ratings_listing.txt
rusage time
.endc
.end
