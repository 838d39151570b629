# Loop figures of the whole CI run of 20 December 2026 recorded in the README (loop bench: band,
# lock vctrl, ring gain at the preset band and vpreset, vpreset, divider latency), read at the fast
# corner. f_preset_hz is not printed there and is taken as 2.970 GHz + kvco (vpreset - vctrl_lock)
# from those figures. The filter values are those of cells/loop_filter.spice. The window thresholds
# are the control window's ends. r_preset_ohm is an estimate of the preset switches' on-resistance
# from their sizes, not a simulated figure. bank_step is the binary bank's law for a 2:1 span over
# the sixteen codes. These stand until the model bench prints its own.
name = "fast"
run = "loop bench, CI run of 20 December 2026, README"
band = 13
vpreset_v = 1.317
f_preset_hz = 2.780460e+09
kvco_hz_per_v = -1.17e9
vth_lo_v = 0.7
vth_hi_v = 1.7
r1_ohm = 4850.0
c1_f = 73e-12
c2_f = 3.9e-12
r3_ohm = 4000.0
c3_f = 1e-12
latency_s = 308e-12
r_preset_ohm = 1000.0
bank_step = 0.0666667
