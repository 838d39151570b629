gimbalclock ten-cycle loop run, every analog block as transistors
.param band_code = 7
.param code = 1
.param vbn_hold = 1.03
.param t_hold = 8e-9
.param t_release = 9e-9
.param ref_hz = 120e6
.param first_ratio = 24.5
.param ring_period = 336.7e-12
.param preset_error = 400e-12
.param t_stop = 100e-9
.param step_max = 10e-12

.param band_bit0 = {band_code - 2 * floor(band_code / 2)}
.param band_bit1 = {floor(band_code / 2) - 2 * floor(band_code / 4)}
.param band_bit2 = {floor(band_code / 4) - 2 * floor(band_code / 8)}
.param band_bit3 = {floor(band_code / 8)}
.param code_bit0 = {code - 2 * floor(code / 2)}
.param code_bit1 = {floor(code / 2)}
.param ref_period = {1 / ref_hz}

.include $ROOT/cells/gimbalclock.spice

* supplies
vsup vdd 0 {vdd}
vlog vdd_logic 0 {vdd_logic}

* controls through a source impedance
ven en_drive 0 {vdd_logic}
ren en_drive en 1k
vosc en_osc_drive 0 {vdd_logic}
rosc en_osc_drive en_osc 1k
vcp en_cp_drive 0 {vdd_logic}
rcp en_cp_drive en_cp 1k
vpreset preset_drive 0 0
rpreset preset_drive preset 1k
vpreset_dn preset_dn_drive 0 0
rpreset_dn preset_dn_drive preset_dn 1k
vpreset_up preset_up_drive 0 0
rpreset_up preset_up_drive preset_up 1k
vband0 band0_drive 0 {band_bit0 * vdd_logic}
rband0 band0_drive band0 1k
vband1 band1_drive 0 {band_bit1 * vdd_logic}
rband1 band1_drive band1 1k
vband2 band2_drive 0 {band_bit2 * vdd_logic}
rband2 band2_drive band2 1k
vband3 band3_drive 0 {band_bit3 * vdd_logic}
rband3 band3_drive band3 1k
vcode0 code0_drive 0 {code_bit0 * vdd_logic}
rcode0 code0_drive code0 1k
vcode1 code1_drive 0 {code_bit1 * vdd_logic}
rcode1 code1_drive code1 1k
vholddiv hold_div_drive 0 pwl(0 {vdd_logic} {t_release} {vdd_logic} {t_release + 50e-12} 0)
rholddiv hold_div_drive hold_div 1k

* The tail line is held at the bias block's operating point while the tails switch on and the ring
* starts, because a free vbn rising through that switch-on ends in the HBT model's NaN. The loop
* goes on in the same run, because a second run from the held state spent about 120 s in its
* operating point.
vbnhold vbn_hold 0 {vbn_hold}
sbnhold vbn_hold xip.vbn vbn_held 0 vbn_switch
vbnheld vbn_held 0 pwl(0 1 {t_hold} 1 {t_hold + 10e-12} 0)
.model vbn_switch sw vt=0.5 vh=0 ron=1e-3 roff=1e12

* reference
* The second fdiv edge after the dividers leave hold starts a gated digital oscillator, so the
* reference lands preset_error ahead of the third whatever the ring's phase at release. The first
* cycle after hold is not used, because the prescaler's restart makes it 23.2 to 24.3 ring periods.
* The pfd leaves hold when the oscillator starts, half a reference period before its first edge.
afdivsense [fdiv] [fdiv_sensed] ref_sense
.model ref_sense adc_bridge in_low={vdd_logic / 2} in_high={vdd_logic / 2} rise_delay=1e-12 fall_delay=1e-12
arefhigh ref_high ref_pullup
.model ref_pullup d_pullup
arefcount ref_high fdiv_sensed null null ref_counted ref_counted_n ref_flop
arefarm ref_counted fdiv_sensed null null ref_armed ref_armed_n ref_flop
.model ref_flop d_dff clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12
arefstart ref_armed ref_start ref_wait
.model ref_wait d_buffer rise_delay={first_ratio * ring_period - preset_error - ref_period / 2 - 29e-12}
+ fall_delay=1e-12
arefosc [ref_start ref_loop] ref_loop ref_gate
.model ref_gate d_nand rise_delay={ref_period / 2} fall_delay={ref_period / 2}
arefout ref_loop ref_digital ref_invert
arefhold ref_start hold_pfd_digital ref_invert
.model ref_invert d_inverter rise_delay=1e-12 fall_delay=1e-12
arefdrive [ref_digital hold_pfd_digital] [ref_drive hold_pfd_drive] ref_dac
.model ref_dac dac_bridge out_low=0 out_high={vdd_logic} t_rise=50e-12 t_fall=50e-12
rref ref_drive refclk 200
rholdpfd hold_pfd_drive hold_pfd 1k

* output load
cloadp clkout_p 0 150f
cloadn clkout_n 0 150f

xip vdd vdd_logic 0 refclk en en_osc en_cp hold_div hold_pfd preset preset_dn preset_up band0 band1 band2 band3
+ code0 code1 s0 s1 s2 s3 fdiv vctrl drift_lo drift_hi clkout_p clkout_n gimbalclock

* modulator in icarus, reset from the start so s holds its reset value until the first fdiv edge
amashclock [fdiv] [mash_fdiv] mash_sense
.model mash_sense adc_bridge in_low={vdd_logic / 2} in_high={vdd_logic / 2} rise_delay=1e-12 fall_delay=1e-12
vmashreset mash_reset_drive 0 pwl(0 0 0.3e-9 0 0.35e-9 1)
vmashstep mash_step_drive 0 0
amashcontrol [mash_reset_drive mash_step_drive] [mash_rst_n mash_step] mash_control
.model mash_control adc_bridge in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12
amash [mash_fdiv mash_rst_n mash_step] [mash_s3 mash_s2 mash_s1 mash_s0] mash
.model mash d_cosim simulation="ivlng" sim_args=["mash111_cosim.vvp"] delay=10e-12
amashdrive [mash_s0 mash_s1 mash_s2 mash_s3] [s0_drive s1_drive s2_drive s3_drive] mash_dac
.model mash_dac dac_bridge out_low=0 out_high={vdd_logic} t_rise=50e-12 t_fall=50e-12
rs0 s0_drive s0 500
rs1 s1_drive s1 500
rs2 s2_drive s2 500
rs3 s3_drive s3 500

* the power-up state with the bias block and the pump at their operating point and a kicked ring
.include ten_cycle_hold.ic

* Direct Newton never converges on the held state and each iteration of this operating point
* costs about 0.3 s with every node held, so the operating point goes straight to gmin stepping.
* Newton tolerances above the defaults cut the iterations by 7 to 8% at typical and fast, and moved
* no cycle ratio by more than 0.001, the latency by 0.1 ps or the power by 0.01%
.options klu method=trap noopiter reltol=3e-3 abstol=1e-9 vntol=1e-5 chgtol=1e-13
.tran 2e-12 {t_stop} 0 {step_max}
.save v(refclk) v(fdiv) v(hold_pfd) v(xip.ph0) v(xip.ph4) v(xip.mux_p) v(xip.mux_n) v(xip.fdmp_p) v(xip.fdmp_n)
.save v(xip.up) v(xip.dn) v(s0) v(s1) v(s2) v(s3) v(vctrl) v(xip.vcp) v(xip.xfilter.nz) i(vsup) i(vlog)

.control
set wr_singlescale
set wr_vecnames
run
wrdata ten_cycle.txt v(refclk) v(fdiv) v(hold_pfd) v(xip.ph0) v(xip.ph4) v(xip.mux_p) v(xip.mux_n)
+ v(xip.fdmp_p) v(xip.fdmp_n) v(xip.up) v(xip.dn) v(s0) v(s1) v(s2) v(s3) v(vctrl) v(xip.vcp)
+ v(xip.xfilter.nz) i(vsup) i(vlog)
rusage all
.endc
.end
