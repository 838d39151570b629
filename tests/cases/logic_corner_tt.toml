# Plant of the tt corner, recorded from the model bench run at tt (signoff sim, schematic) on 21
# December 2026, 11:21 to 11:28 UTC. vpreset_v is the bias block's operating point, f_preset_hz the
# parabola through the chosen band's three ring runs at vpreset, kvco_hz_per_v the gain that the
# sequencer measures from vpreset - 0.25 V to vpreset + 0.25 V, bank_step the binary law of the two
# bands at 1.2 V, the window thresholds the bias start-up run's settled values, the filter values
# the loop filter's ac response and latency_s the divider and pfd latency. r_preset_ohm is an
# estimate of the preset switches' on-resistance from their sizes, not a simulated figure.
name = "tt"
run = "model bench, tt, 21 December 2026 11:21 to 11:28 UTC, schematic"
band = 7
vpreset_v = 1.1905
f_preset_hz = 2.947650e+09
kvco_hz_per_v = -5.32506e+08
vth_lo_v = 0.6975
vth_hi_v = 1.6939
r1_ohm = 4855.1
c1_f = 72.9872e-12
c2_f = 3.9296e-12
r3_ohm = 3998.8
c3_f = 1.0024e-12
latency_s = 1028.1e-12
r_preset_ohm = 1000.0
bank_step = 0.062233
