model bench: pfd and pump latency from an fdiv edge to the pump current
* run by tb/model.py; refclk stays low, so the dn output stays set after the fdiv edge
.param code = 1
.param vlock = 1.28
.param edge_ps = 40
.param release_ns = 0.2
.param edge_ns = 0.5
.param stop_ns = 2
.param max_step_ps = 5

.func bit(value, k) = {floor(value / 2**k) - 2 * floor(value / 2**(k + 1))}

vsup vdd 0 {vdd}
vlog vdd_logic 0 {vdd_logic}
ven_bias en_bias 0 {vdd_logic}
xbias vdd vdd_logic 0 en_bias vbn iptat vpreset vth_lo vth_hi bias

* pfd inputs and controls through a real source impedance; fdiv carries the logic's load
vhold hold_src 0 pwl(0 {vdd_logic} {release_ns * 1e-9} {vdd_logic} {release_ns * 1e-9 + edge_ps * 1e-12} 0)
rhold hold_src hold 1k
vfdiv fdiv_src 0 pwl(0 0 {edge_ns * 1e-9} 0 {edge_ns * 1e-9 + edge_ps * 1e-12} {vdd_logic})
rfdiv fdiv_src fdiv 1k
cfdiv fdiv 0 20f
vref refclk_src 0 0
rref refclk_src refclk 1k
ven en_src 0 {vdd_logic}
ren en_src en 1k
vcode0 code0_src 0 {bit(code, 0) * vdd_logic}
vcode1 code1_src 0 {bit(code, 1) * vdd_logic}
rcode0 code0_src code0 1k
rcode1 code1_src code1 1k

xpfd vdd_logic 0 refclk fdiv hold up dn pfd
xcp vdd vdd_logic 0 iptat up dn en code0 code1 vcp cp

* vcp held at the lock point; the source's current is the pump output, positive while dn sources it
vvcp vcp 0 {vlock}

.options method=trap
.tran 1p {stop_ns * 1e-9} 0 {max_step_ps * 1e-12}
.save v(fdiv) v(dn) i(vvcp)

.control
set wr_singlescale
set wr_vecnames
run
let pump_a = i(vvcp)
wrdata pfd.dat v(fdiv) v(dn) pump_a
rusage time
.endc
.end
