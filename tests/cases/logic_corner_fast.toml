# Plant of the fast corner, recorded from the model bench run at fast (signoff sim, schematic) on 21
# December 2026, 11:28 to 11:34 UTC. vpreset_v is the bias block's operating point, f_preset_hz the
# parabola through the chosen band's three ring runs at vpreset, kvco_hz_per_v the gain that the
# sequencer measures from vpreset - 0.25 V to vpreset + 0.25 V, bank_step the binary law of the two
# bands at 1.2 V, the window thresholds the bias start-up run's settled values, the filter values
# the loop filter's ac response and latency_s the divider and pfd latency. r_preset_ohm is an
# estimate of the preset switches' on-resistance from their sizes, not a simulated figure.
name = "fast"
run = "model bench, fast, 21 December 2026 11:28 to 11:34 UTC, schematic"
band = 11
vpreset_v = 1.3174
f_preset_hz = 2.867990e+09
kvco_hz_per_v = -6.73215e+08
vth_lo_v = 0.6943
vth_hi_v = 1.6861
r1_ohm = 4333.7
c1_f = 65.6848e-12
c2_f = 3.5380e-12
r3_ohm = 3576.4
c3_f = 0.9028e-12
latency_s = 796.2e-12
r_preset_ohm = 1000.0
bank_step = 0.060122
