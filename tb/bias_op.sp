bias operating point
* run by tb/loop.py for vpreset at the corner

* the pump's mirror input, which the bias block feeds through iptat
.param iptat_load = 25e-6

vsup vdd 0 {vdd}
vlog vdd_logic 0 {vdd_logic}
ven en 0 {vdd_logic}
iload vdd iptat {iptat_load}
xbias vdd vdd_logic 0 en vbn iptat vpreset vth_lo vth_hi bias

* the operating point comes from dynamic gmin stepping away from 27 c (the npn13G2's plain Newton start
* does not converge there); gmin divided by 3 a step, as in the ring decks, where 10 lost its path
.options gminfactor=3

.control
op
let vpreset_v = v(vpreset)
let vbn_v = v(vbn)
print vpreset_v vbn_v
.endc
.end
