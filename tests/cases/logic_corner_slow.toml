# Plant of the slow corner, recorded from the model bench run at slow (signoff sim, schematic) on 21
# December 2026, 11:21 to 11:28 UTC. vpreset_v is the bias block's operating point, f_preset_hz the
# parabola through the chosen band's three ring runs at vpreset, kvco_hz_per_v the gain that the
# sequencer measures from vpreset - 0.25 V to vpreset + 0.25 V, bank_step the binary law of the two
# bands at 1.2 V, the window thresholds the bias start-up run's settled values, the filter values
# the loop filter's ac response and latency_s the divider and pfd latency. r_preset_ohm is an
# estimate of the preset switches' on-resistance from their sizes, not a simulated figure.
name = "slow"
run = "model bench, slow, 21 December 2026 11:21 to 11:28 UTC, schematic"
band = 3
vpreset_v = 0.99992
f_preset_hz = 2.999700e+09
kvco_hz_per_v = -3.58228e+08
vth_lo_v = 0.6995
vth_hi_v = 1.6988
r1_ohm = 5442.6
c1_f = 80.3042e-12
c2_f = 4.3235e-12
r3_ohm = 4473.9
c3_f = 1.1028e-12
latency_s = 1399.0e-12
r_preset_ohm = 1000.0
bank_step = 0.058665
