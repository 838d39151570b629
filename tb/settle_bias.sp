gimbalclock loop settling run, bias operating point with the pump as its load
* run by tb/settle.py, whose settling run holds iptat and vpreset at these values

.param code = 0
.param vstart = 1.1905

vvss vss 0 0
vvdd vdd vss {vdd}
vvlogic vdd_logic vss {vdd_logic}
ven en vss {vdd_logic}
vup up vss 0
vdn dn vss 0
vcode0 code0 vss {vdd_logic * (code - 2 * floor(code / 2))}
vcode1 code1 vss {vdd_logic * floor(code / 2)}
vvcp vcp vss {vstart}

xbias vdd vdd_logic vss en vbn iptat_bias vpreset vth_lo vth_hi bias
vmeter iptat iptat_bias 0
xcp vdd vdd_logic vss iptat up dn en code0 code1 vcp cp

.control
op
let iptat_a = i(vmeter)
let vpreset_v = v(vpreset)
print iptat_a vpreset_v
.endc
.end
