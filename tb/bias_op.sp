bias operating point
* run by tb/loop.py for vpreset at the corner

* the pump's mirror input, which the bias block feeds through iptat
.param iptat_load = 25e-6

vsup vdd 0 {vdd}
vlog vdd_logic 0 {vdd_logic}
ven en 0 {vdd_logic}
iload vdd iptat {iptat_load}
xbias vdd vdd_logic 0 en vbn iptat vpreset vth_lo vth_hi bias

.control
op
let vpreset_v = v(vpreset)
let vbn_v = v(vbn)
print vpreset_v vbn_v
.endc
.end
