tail bias: the bias block started alone, with the chip's tails on vbn
* run by tb/div.py, whose deck holds vbn at the settled value; a start-up run, because the bias
* block's operating point needs a start that differs between corners
.param ramp_ns = 2
.param settle_ns = 200

vsup vdd 0 pwl(0 0 {ramp_ns * 1e-9} {vdd})
vlog vdd_logic 0 pwl(0 0 {ramp_ns * 1e-9} {vdd_logic})
xbias vdd vdd_logic 0 vdd_logic vbn iptat vpreset vth_lo vth_hi bias

* pump sink held at its working level
vipump iptat 0 pwl(0 0 {ramp_ns * 1e-9} 1.2)

* switching pairs above the tails, their bases one vbe below vdd
xlvl vdd vdd lvl 0 npn13G2 Nx=1
rlvl lvl 0 10k

* tails on vbn: 131 units of 0.2 mA and 31 of 0.1 mA in the ring, output buffer, prescaler and converters
xtd cd vbn ed 0 npn13G2 Nx=1 m=131
xrd ed 0 0 rppd w=1u l=4u m=131
xsd ld lvl cd 0 npn13G2 Nx=1 m=131
xld vdd ld 0 rppd w=1u l=3.62u m=131
xth ch vbn eh 0 npn13G2 Nx=1 m=31
xrh eh 0 0 rppd w=1u l=8u m=31
xsh lh lvl ch 0 npn13G2 Nx=1 m=31
xlh vdd lh 0 rppd w=1u l=3.62u m=31

.options klu method=gear
.tran 0.1n {settle_ns * 1e-9} 0 1n uic

.control
run
let last = length(time) - 1
let vbn_v = v(vbn)[last]

* vbn must have settled over the last tenth of the run

let k = 0
while time[k] lt 0.9 * time[last]
  let k = k + 1
end
let vbn_drift_mv = (vbn_v - v(vbn)[k]) * 1000
print vbn_v vbn_drift_mv
rusage time
.endc
.end
