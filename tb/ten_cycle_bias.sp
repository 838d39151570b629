gimbalclock ten-cycle run, bias and pump operating point
.param vctrl_lock = 1.282
.param code = 1

.param code_bit0 = {code - 2 * floor(code / 2)}
.param code_bit1 = {floor(code / 2)}

vsup vdd 0 {vdd}
vlog vdd_logic 0 {vdd_logic}
ven en 0 {vdd_logic}
vcode0 code0 0 {code_bit0 * vdd_logic}
vcode1 code1 0 {code_bit1 * vdd_logic}

* pfd held, filter at the lock voltage
vup up 0 0
vdn dn 0 0
vvcp vcp 0 {vctrl_lock}

xbias vdd vdd_logic 0 en vbn iptat vpreset vth_lo vth_hi bias
xcp vdd vdd_logic 0 iptat up dn en code0 code1 vcp cp

.control
op
print all
.endc
.end
