standby: the top level held in standby, settled state and supply power
* the bias stays on; the oscillator, prescaler, converters and output buffer are off with en_osc, the
* pump with en_cp, and the dividers and the pfd are held; vctrl is held where the filter's charge left it.
* An operating point of the whole top level does not converge, so the supplies ramp, the blocks
* settle, and the power is the mean over a window of several of the pump's slow cycles in standby
.param band_code = 7
.param code = 1
.param s_hold = 4
.param vctrl_held = 1.2
.param ramp_ns = 2
.param settle_ns = 500
.param window_ns = 300
.param max_step_ns = 2

.param band_bit0 = {band_code - 2 * floor(band_code / 2)}
.param band_bit1 = {floor(band_code / 2) - 2 * floor(band_code / 4)}
.param band_bit2 = {floor(band_code / 4) - 2 * floor(band_code / 8)}
.param band_bit3 = {floor(band_code / 8)}
.param code_bit0 = {code - 2 * floor(code / 2)}
.param code_bit1 = {floor(code / 2)}
.param s_bit0 = {s_hold - 2 * floor(s_hold / 2)}
.param s_bit1 = {floor(s_hold / 2) - 2 * floor(s_hold / 4)}
.param s_bit2 = {floor(s_hold / 4) - 2 * floor(s_hold / 8)}
.param s_bit3 = {floor(s_hold / 8)}

.include $ROOT/cells/gimbalclock.spice

* supplies
vsup vdd 0 pwl(0 0 {ramp_ns * 1e-9} {vdd})
vlog vdd_logic 0 pwl(0 0 {ramp_ns * 1e-9} {vdd_logic})

* bias on, oscillator and pump off
ven en_drive 0 pwl(0 0 {ramp_ns * 1e-9} {vdd_logic})
ren en_drive en 1k
vosc en_osc_drive 0 0
rosc en_osc_drive en_osc 1k
vcp en_cp_drive 0 0
rcp en_cp_drive en_cp 1k
vpreset preset_drive 0 0
rpreset preset_drive preset 1k
vpreset_dn preset_dn_drive 0 0
rpreset_dn preset_dn_drive preset_dn 1k
vpreset_up preset_up_drive 0 0
rpreset_up preset_up_drive preset_up 1k
vband0 band0_drive 0 pwl(0 0 {ramp_ns * 1e-9} {band_bit0 * vdd_logic})
rband0 band0_drive band0 1k
vband1 band1_drive 0 pwl(0 0 {ramp_ns * 1e-9} {band_bit1 * vdd_logic})
rband1 band1_drive band1 1k
vband2 band2_drive 0 pwl(0 0 {ramp_ns * 1e-9} {band_bit2 * vdd_logic})
rband2 band2_drive band2 1k
vband3 band3_drive 0 pwl(0 0 {ramp_ns * 1e-9} {band_bit3 * vdd_logic})
rband3 band3_drive band3 1k
vcode0 code0_drive 0 pwl(0 0 {ramp_ns * 1e-9} {code_bit0 * vdd_logic})
rcode0 code0_drive code0 1k
vcode1 code1_drive 0 pwl(0 0 {ramp_ns * 1e-9} {code_bit1 * vdd_logic})
rcode1 code1_drive code1 1k

* reference low, dividers and pfd held
vholddiv hold_div_drive 0 pwl(0 0 {ramp_ns * 1e-9} {vdd_logic})
rholddiv hold_div_drive hold_div 1k
vholdpfd hold_pfd_drive 0 pwl(0 0 {ramp_ns * 1e-9} {vdd_logic})
rholdpfd hold_pfd_drive hold_pfd 1k
vref ref_drive 0 0
rref ref_drive refclk 200
vs0 s0_drive 0 pwl(0 0 {ramp_ns * 1e-9} {s_bit0 * vdd_logic})
rs0 s0_drive s0 500
vs1 s1_drive 0 pwl(0 0 {ramp_ns * 1e-9} {s_bit1 * vdd_logic})
rs1 s1_drive s1 500
vs2 s2_drive 0 pwl(0 0 {ramp_ns * 1e-9} {s_bit2 * vdd_logic})
rs2 s2_drive s2 500
vs3 s3_drive 0 pwl(0 0 {ramp_ns * 1e-9} {s_bit3 * vdd_logic})
rs3 s3_drive s3 500

* the filter's charge, held through a large resistance so that it carries only leakage
vctrlheld vctrl_drive 0 {vctrl_held}
rctrlheld vctrl_drive vctrl 10meg

* output load
cloadp clkout_p 0 150f
cloadn clkout_n 0 150f

xip vdd vdd_logic 0 refclk en en_osc en_cp hold_div hold_pfd preset preset_dn preset_up band0 band1 band2 band3
+ code0 code1 s0 s1 s2 s3 fdiv vctrl drift_lo drift_hi clkout_p clkout_n gimbalclock

* the filter holds its charge: vctrl and the plates inside its capacitors start at the held level
.ic v(vctrl)={vctrl_held} v(xip.vcp)={vctrl_held} v(xip.xfilter.nz)={vctrl_held}
.ic v(xip.xfilter.xc2.1)={vctrl_held} v(xip.xfilter.xc3.1)={vctrl_held}
.ic v(xip.xfilter.xc1a.1)={vctrl_held} v(xip.xfilter.xc1b.1)={vctrl_held} v(xip.xfilter.xc1c.1)={vctrl_held} v(xip.xfilter.xc1d.1)={vctrl_held} v(xip.xfilter.xc1e.1)={vctrl_held} v(xip.xfilter.xc1f.1)={vctrl_held} v(xip.xfilter.xc1g.1)={vctrl_held} v(xip.xfilter.xc1h.1)={vctrl_held} v(xip.xfilter.xc1i.1)={vctrl_held} v(xip.xfilter.xc1j.1)={vctrl_held}
.options savecurrents klu method=gear
.tran 50p {settle_ns * 1e-9} {(settle_ns - window_ns) * 1e-9} {max_step_ns * 1e-9} uic
vstop stop_time 0 {settle_ns}

.control
run
let last = length(time) - 1
let stop_ns = time[last] * 1e9

* a run that ends before its stop time gives no figure
if stop_ns < v(stop_time)[0] - 0.01
  echo Error: the transient ended at $&stop_ns ns
  quit 1
end

* means over the saved window, which starts at the end of the settling
let span = time[last] - time[0]
let vdd_ma = -integ(i(vsup))[last] / span * 1e3
let vdd_logic_ma = -integ(i(vlog))[last] / span * 1e3
let standby_mw = vdd_ma * v(vdd)[last] + vdd_logic_ma * v(vdd_logic)[last]
let vdd_peak_ma = vecmax(-i(vsup)) * 1e3
let vbn_v = v(xip.vbn)[last]
let vctrl_v = v(vctrl)[last]
print vdd_ma vdd_logic_ma standby_mw vdd_peak_ma vbn_v vctrl_v
set filetype=ascii
write standby.raw
listing e > standby_listing.txt
rusage time
.endc
.end
