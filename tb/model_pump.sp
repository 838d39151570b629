model bench: pump current, noise and standby leakage at dc
* run by tb/model.py; the bias block feeds iptat as on the chip
.param code = 0
.param vlock = 1.28
.param sweep_span = 0.4
.param sweep_step = 0.1
.param hot_temp = 125
.param full = 1

vsup vdd 0 {vdd}
vlog vdd_logic 0 {vdd_logic}
ven_bias en_bias 0 {vdd_logic}
xbias vdd vdd_logic 0 en_bias vbn iptat vpreset vth_lo vth_hi bias

* pfd outputs and controls held static through a source resistance
vup up_src 0 0
rup up_src up 1k
vdn dn_src 0 0
rdn dn_src dn 1k
ven en_src 0 {vdd_logic}
ren en_src en 1k
vcode0 code0_src 0 {vdd_logic * (code - 2 * floor(code / 2))}
rcode0 code0_src code0 1k
vcode1 code1_src 0 {vdd_logic * floor(code / 2)}
rcode1 code1_src code1 1k
vpre preset_src 0 0
rpre preset_src preset 1k

xcp vdd vdd_logic 0 iptat up dn en code0 code1 vcp cp
xfilter vdd vdd_logic 0 vcp vctrl preset vpreset loop_filter

* vcp held at the lock point; the noiseless 1 ohm reads the pump's output current as a voltage
vhold hold 0 dc {vlock} ac 1
rsense hold vcp 1 noisy=0

* values for the control block, which reads them from these sources
vlow_value low_value 0 {vlock - sweep_span}
rlow_value low_value 0 1meg
vhigh_value high_value 0 {vlock + sweep_span}
rhigh_value high_value 0 1meg
vstep_value step_value 0 {sweep_step}
rstep_value step_value 0 1meg
vhot_value hot_value 0 {hot_temp}
rhot_value hot_value 0 1meg
vfull_value full_value 0 {full}
rfull_value full_value 0 1meg

.control
set wr_singlescale
set wr_vecnames
let logic_high = @vlog[dc]
let sweep_low = @vlow_value[dc]
let sweep_high = @vhigh_value[dc]
let sweep_step = @vstep_value[dc]
let hot = @vhot_value[dc]
let full = @vfull_value[dc]

* up sinks icp and dn sources it
alter vup dc = logic_high
op
let icp_up_a = v(hold) - v(vcp)
print icp_up_a
if full > 0
  noise v(hold, vcp) vhold dec 4 1e4 1e8
  setplot noise1
  wrdata pump_noise.txt onoise_spectrum
end
alter vup dc = 0
alter vdn dc = logic_high
op
let icp_dn_a = v(vcp) - v(hold)
print icp_dn_a
alter vdn dc = 0

* standby: pump tri-stated, preset open; current into the filter at the corner and hot
if full > 0
  alter ven dc = 0
  dc vhold $&sweep_low $&sweep_high $&sweep_step
  let leak_a = v(vcp) - v(hold)
  wrdata pump_leak.txt leak_a
  option temp = $&hot
  dc vhold $&sweep_low $&sweep_high $&sweep_step
  let leak_a = v(vcp) - v(hold)
  wrdata pump_leak_hot.txt leak_a
end
.endc
.end
