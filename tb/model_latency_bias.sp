model bench: the bias block with the chip's tails as its load, settled for the latency run
* run by tb/model.py; its vbn feeds the tails of the divider latency run
.param ramp_ns = 0.5

vsupbias vdd_bias 0 pwl(0 0 {ramp_ns * 1e-9} {vdd})
vlogbias vdd_logic_bias 0 pwl(0 0 {ramp_ns * 1e-9} {vdd_logic})
xbias vdd_bias vdd_logic_bias 0 vdd_logic_bias vbn_bias iptat_bias vpreset_bias vth_lo_bias vth_hi_bias bias
vipump iptat_bias 0 pwl(0 0 {ramp_ns * 1e-9} 1.2)
xlvl vdd_bias vdd_bias lvl 0 npn13G2 Nx=1
rlvl lvl 0 10k
xtd cd vbn_bias ed 0 npn13G2 Nx=1 m=131
xrd ed 0 0 rppd w=1u l=4u m=131
xsd ld lvl cd 0 npn13G2 Nx=1 m=131
xld vdd_bias ld 0 rppd w=1u l=3.62u m=131
xth ch vbn_bias eh 0 npn13G2 Nx=1 m=31
xrh eh 0 0 rppd w=1u l=8u m=31
xsh lh lvl ch 0 npn13G2 Nx=1 m=31
xlh vdd_bias lh 0 rppd w=1u l=3.62u m=31

.options method=trap klu reltol=3e-3 abstol=1e-9 vntol=1e-5 chgtol=1e-13
.tran 0.1n 200n 0 1n uic
.save v(vbn_bias)

.control
run
let vbn_bias_v = v(vbn_bias)[length(time) - 1]
print vbn_bias_v
rusage time
.endc
.end
