# gimbalclock

gimbalclock is a 2.97 GHz spread-spectrum transmit clock IP for the serial-link PHY of an IHP
SG13G2 BiCMOS chip. It is a fractional-N charge-pump PLL on a 120 MHz reference. The oscillator is
a four-stage differential HBT CML ring with eight phases, and the prescaler is a fractional
dual-modulus prescaler (FDMP) that divides by 2.875 or 3.25, so the modulus step is 0.375 ring
periods instead of a whole period. A 24-bit MASH 1-1-1 sets the swallow count S = 1 to 8 for each
division cycle, giving N = 23 + 0.375 S, and a 31 kHz triangle on its input spreads the output down
by 0.5%. The technique follows "A Low-Jitter Spread Spectrum Clock Generator Using FDMP" (Shen and
Liu, IEEE Transactions on Circuits and Systems II, 2008), sections II.A and II.B.

```
refclk --> pfd --> cp --> loop_filter --vctrl--> ring --> outbuf --> clkout_p/n
            ^                                     | ph0..ph7
          fdiv              fdmp_counter (2 to 4, on ph2/ph6) --tc--> retime by phase_mux(p) --> fdmp
            |                      ^ carry, base              ^ sel0..sel7                       |
         tspc_div (P = 8, S) <-- cml2cmos <-- fdmp <-----------+---- phase_acc (+7 or +2 mod 8) <-+
            |    \-- mc --> cmos2cml --> phase_acc (one MC sample for base and d)
            \--> gimbalclock_logic on refclk and fdiv: seq, lockdet, drift, standby, triangle,
                 mash111 (S = 4 + y), regs; it drives band, code, preset, holds and enables
bias (vbn, iptat, vpreset, vth_lo, vth_hi) and window_comp (drift_lo, drift_hi) serve the loop
```

The counter's terminal count is retimed in two steps. Phases 0 to 3 sample the counter's own
copy, and phases 4 to 7 sample a copy re-latched on the ph2 rise, so every sampling has about a
quarter ring period of margin each side while the FDMP edge keeps its timing. The logic is
described in `doc/logic.rst`.

## Results

Figures from schematic runs, each naming the run that made it. "CI run" is the whole `.ci/run` on a
clean clone of commit 7bd363f with an empty HOME, started at 04:34 UTC on 21 December 2026, which
ran every bench at tt, slow and fast (and the osc bench at -40 and 125 C of each). Corners: tt is
2.5 V, 1.2 V and 27 C; slow is ss, 2.375 V, 1.14 V and 125 C; fast is ff, 2.625 V, 1.26 V and -40 C.
Rows marked as the project's own are not in the specification's limits.

| Row or figure | Limit | tt | slow | fast | Run | Source | State |
|---|---|---|---|---|---|---|---|
| lock_tt, lock: slope of the PFD phase error over the microsecond before the ratio step | 10 ppm | 2.32 ppm | 0.91 ppm | 4.77 ppm | loop bench, settling run (from vpreset, 1.5 ns off in phase, lock window 2.5 to 3.5 us, ratio step at 3.5 us, stop at 4.1 us), CI run | behavioural ring and dividers, pfd, cp and loop_filter as schematic transistors, bias at its operating point | met |
| mean phase error over the lock window | | 4.7 ps | 77.7 ps | 6.7 ps | same | same | |
| settling time (16-cycle mean inside 20 ps of its final value) | | 1.38 us | 1.76 us | 0.95 us | same | same | |
| model_phase_step: largest difference of the phase-step responses, share of the 1.5 ns step | 20% | 3.8% | 8.0% | 5.9% | loop bench, settling run against `model/loop.py`, CI run | model fed by the corner's filter ac and pump dc runs, the ring's gain and the divider latency | met |
| model_freq_step: largest difference after the ratio step 24.75 to 24.625, share of the model's peak (363, 367, 403 ps) | 20% | 13.2% | 8.4% | 15.2% | same | same | met |
| count_tt, count: wrong or missing cycles of ten | 0 | 0 | 0 | 0 | loop bench, ten-cycle run, CI run | all fourteen blocks as schematic transistors, mash111 in d_cosim | met |
| sign_tt, sign: pump charge against the preset error | +1 | +1 | +1 | +1 | same | same | met |
| power: both supplies, every analog block | 120 mW | 81.6 mW | 65.5 mW | 96.9 mW | same | same | met (row at tt) |
| divider latency, multiplexer edge to fdiv | | 415 ps | 575 ps | 307 ps | same | same | |
| band, lock vctrl for 2.970 GHz | 0.7 to 1.7 V | 10, 1.258 V | 5, 1.140 V | 15, 1.472 V | loop bench, ring runs with their loads, CI run | schematic | |
| ring gain at the preset band and vpreset; pump code picked | | -0.61 GHz/V, 1 | -0.32 GHz/V, 3 | -0.82 GHz/V, 0 | same | schematic | |
| div_count: wrong cycles of the S sequence 8, 1, 8, 8, 1, 1, 4, 8, 1, 4 | 0 | 0 | 0 | 0 | div bench, CI run | ring, prescaler and counters as schematic transistors | met |
| retime_margin (project's own): least data-to-clock separation at the retime flops | 25 ps | 66.6 ps | 60.2 ps | 71.0 ps | same | same | met |
| narrowest multiplexer output pulse | | 108.6 ps | 0.7 ps | 129.1 ps | same | same | a runt at slow during a select change, sampled while both inputs are high |
| band_low: lowest frequency in the window, at -40 / 125 C | 2.8 GHz | 2.128 / 2.127 | 1.680 / 1.729 | 2.762 / 2.648 | osc bench, CI run | ring and outbuf as schematic transistors | met |
| band_high: highest frequency in the window, at -40 / 125 C | 3.15 GHz | 6.115 / 4.905 | 5.022 / 3.976 | 7.530 / 6.053 | same | same | met |
| band_overlap: least overlap of adjacent bands, at -40 / 125 C | 30% | 67.1 / 55.6 | 65.4 / 51.1 | 67.2 / 59.0 | same | same | met |
| gain_flatness_low and _high (project's own): gain at the window's ends over mid-window, at -40 / 125 C | 0.5 to 2 | 0.71 to 1.29 / 0.75 to 1.25 | 0.69 to 1.31 / 0.65 to 1.35 | 0.76 to 1.24 / 0.82 to 1.18 | same | same | met |
| drift: least margin to the window, band chosen at one end run at the other | 0 mV | 200.8 mV | 53.5 mV | 249.0 mV | drift bench, CI run | ring as schematic transistors, vbn, vpreset and the pump current from an operating point of ring, bias and cp | met |
| icp_kvco_drift (project's own): Icp |Kvco| hot over cold | 0.8 to 1.25 | 0.99 | 0.69 | 1.18 | same | same | open at slow, three attempts in `doc/attempts` |
| bw_typ, bw: loop bandwidth | 2 MHz +-5%; 1.4 to 2.8 MHz | 1.98 MHz | 2.18 MHz | 1.70 MHz | model bench, CI run | model fed by schematic block runs at the corner | met |
| pm: phase margin | 50 deg | 54.1 | 50.4 | 55.0 | same | same | met |
| model delay: divider (phase edge to fdiv) plus pfd and pump turn-on | | 467 + 582 ps | 650 + 752 ps | 371 + 464 ps | same, from its own prescaler and pfd runs | schematic | |
| bw and pm with the code set at one temperature end and run at the other | 1.4 to 2.8 MHz, 50 deg | 1.52 to 2.43 MHz, 51.5 deg | 1.46 to 2.59 MHz, 47.3 deg (set hot, run cold) | 1.97 to 2.57 MHz, 52.7 deg | model bench, CI run | same | open at slow (not a row) |
| relock: to 50 ppm after 1 ms of standby | 4 us | 1.25 us | 1.25 us | 1.12 us | model bench, CI run | same | met |
| cold start: bias start-up inside the sequencer's wait, band search, gain counts and lock (project's figure) | | 39.2 us | 39.6 us | 38.9 us | same | model with the measured bias start-up time | |
| jitter: 100 kHz to 60 MHz, an estimate | 12 ps | 5.46 ps | 6.38 ps | 4.79 ps | same | estimate from .noise and the ring's impulse sensitivity | met (row at tt) |
| emi (stretch): spread peak below the unspread peak | 14 dB | 18.7 dB | 18.7 dB | 18.7 dB | same | model | met |
| ref_spur: reference spur, spreading off | -35 dBc | -68.8 dBc | -75.6 dBc | -69.7 dBc | pump bench, CI run | pump, filter, pfd and bias as schematic transistors, with the ring and its loads measured in the same bench | met |
| ref_spur_mismatch: worst of 10 samples | -35 dBc | -56.5 dBc | | | same | same | met |
| logic_bench, logic_cases, logic_reset | 0, 8, 0 | 0 failures, 10 cases, 0 unknown | | | logic bench, CI run | RTL in Icarus around the behavioural loop, plant from model-bench runs | met |
| bias_startup (project's own): vbn within 2% after a 2 ns supply ramp | 50 ns | 19.6 ns | 39.7 ns | 29.6 ns | bias_startup deck, CI run | bias and window_comp as schematic transistors | met |
| bias_hbt_vce (project's own): largest vce of an HBT carrying over 1 uA during power-up | 1.6 V | 2.34 V | 2.18 V | 2.47 V | same | same | open |

The jitter figure is an estimate: ngspice has no periodic noise analysis and its devices are silent
in transient, so the ring's part comes from its impulse sensitivity function (charge kicks in one
transient) and .noise at the cycle's bias points, and the pump, R1, R3, reference and modulator
parts from the model (by source at tt: ring 5.2 ps, pump 1.5 ps, modulator 0.9 ps, the rest below
0.3 ps, from the model bench on 20 December 2026).

The settling run and the model start from the same state: the preset band and vpreset, with the
reference 1.5 ns ahead. The model (`model/loop.py`) is an event-driven phase-domain loop with the
tri-state PFD, fed by the corner's filter ac run, the pump's up and down currents at the code, the
ring's gain at vpreset and the divider latency of the ten-cycle run, and the swallow counts that the
run used. Nothing is fitted to the run. After its lock window the run steps the ratio from 24.75 to
24.625, the spread's 0.5%, and both responses are compared from their means over the lock window.
The model there leaves out the pfd's and pump's own turn-on (about 0.58 ns at tt), which the model
bench's delay carries. At tt the transistor loop's response to the ratio step is about 10% smaller
than the model's.

The div bench counts the ten cycles that follow the restart cycle. The cycle that starts at hold
release carries the prescaler's own start-up, so it runs at S = 4 and is not counted, and each
counted cycle is measured against the ring period inside it. The ten-cycle run leaves the restart
cycle out the same way and places the reference from the second fdiv edge.

The ten-cycle run starts from a held state, because no operating point of the whole chip converges
and every transient in which vbn rises freely through the tails' switch-on stops on a NaN in the
HBT self-heating model (the solver, see `doc/failures.rst`). A 2 ns power-up with `uic` sets the
logic, the held operating point of the bias block and pump places vctrl and the pump's replica loop,
the ring then starts for 8 ns with vbn held by a bench source, and the loop run starts from the
last point of that run without the source. The run steps at 6.7 ps (50 steps a ring cycle) and is
repeated at a smaller step where it stops on a time step too small.

The crossings (`make crossings`, outside CI) ran the div, pump and bias_startup benches at four
conditions that the corners keep apart: ss at -40 C, ff at 125 C with the low supplies, and the
passives against the devices each way. `doc/crossings.rst` has the runs of 21 December 2026:
div_count, retime_margin and ref_spur are met at all four, and bias_hbt_vce is missed at all four.

The plots are `doc/plots/lock_tt.png` and `doc/plots/step_tt.png` (the CI run's settling run at
typical, against the model in the second), `doc/plots/tuning_tt.png` (`make tuning`, ring runs with
their loads at 27 C, schematic, made on 20 December 2026 from the present ring) and
`doc/plots/phase_noise_tt.png` (`make phase-noise`, the model bench at typical, an estimate; its
title names the run).

Rows not met yet, and every part of the specification not built yet, are listed in
`signoff/pending` with their reasons. CI prints that file after the sign-off runs.

## Set-up

The loop at typical (the ten-cycle transistor run and the settling run with its ratio step and the
model against it), printing its figures and writing `doc/plots/lock_tt.png` and
`doc/plots/step_tt.png`:

    make loop

The tests (measurement code, the deck runner, the benches' measures, the FDMP reference, the
phase-domain model, the modulator's Icarus test and the logic's synthesis check):

    make test

The project needs these tools on the machine: `signoff` (the sign-off command), ngspice 45 with
its XSPICE code models and the Icarus d_cosim bridge, Icarus Verilog 13, Yosys with its slang
front end, Python 3.11 with `venv`, GNU make, and the IHP SG13G2 kit under `$PDK_ROOT`. The Python packages (NumPy, SciPy,
matplotlib, cocotb, pytest) are installed from PyPI into `.venv` by `make venv`. Every package the
specification names is served, so none was replaced.

Sign-off is `signoff run signoff/gimbalclock.toml`. Only a last line of `SIGNOFF PASS` is signed
off. While rows stand in `signoff/pending` the run ends `SIGNOFF OPEN`.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top level `gimbalclock.spice` that the benches include |
| rtl/ | the logic (`gimbalclock_logic` and its modules, see `doc/logic.rst`), the MASH 1-1-1 modulator and its d_cosim wrapper |
| tb/ | plain ngspice decks (`*.sp`, parameters at the top) and the command benches that run them: `loop.py` (ring search, ten-cycle run, settling run), `div.py`, `osc.py`, `drift.py`, `pump.py`, `model.py`, `logic.py`, `crossings.py`, the ring measurement, the tuning sweep and the plots |
| model/ | the phase-domain model (`loop.py`, `noise.py`), the behavioural loop that the logic bench closes (`plant.py`), the pump code rule, measurement code, FDMP and MASH references and plots |
| signoff/ | the locked limits (equal copies), the configuration and the pending list |
| doc/ | the design review table, design failures, the crossings, the attempts at rows still open, the logic's manual and plots |
| tests/ | pytest tests, tests/logic for the logic's cocotb bench and reset test, tests/faults for planted bugs, tests/cases for inputs the project writes, tests/fixtures for files from elsewhere |

## Benchmark

CPU seconds of one ngspice thread a run (each bench's cpu_s), from the CI run above on this 8-core
machine, where the bench runs went side by side. The figures grow with the machine's load by up to
a factor of two, so they vary between runs.

| Bench and run | budget | tt | slow | fast |
|---|---|---|---|---|
| loop: ring search, frequency and gain at vpreset | | 36 | 30 | 45 |
| loop: ten-cycle run, 2 ns power-up and operating points | | 8 | 8 | 8 |
| loop: ten-cycle run, held state and 8 ns ring start | | 113 | 100 | 104 |
| loop: ten-cycle run, ten cycles at 6.7 ps | | 669 | 591 | 880 |
| loop: settling run, 4.1 us with the ratio step, and its block runs | | 309 | 322 | 261 |
| loop: whole bench | 1200 | 1136 | 1051 | 1299 |
| div: whole bench | 660 | 422 | 369 | 615 |
| osc: at -40 C / at 125 C | 300 | 378 / 263 | 356 / 232 | 419 / 300 |
| drift | 180 | 116 | 118 | 102 |
| model (latency and start-up runs included) | 300 | 154 | 185 | 183 |
| pump: nominal, ring runs included; 10 mismatch samples each | 60 | 20; 27 to 35 | 26 | 28 |
| bias_startup deck | | 33 | 38 | 41 |
| logic (no corners) | 180 | 50 | | |
| faults: cp_dn_sink_fingers (pump, three corners), cp_up_sink_fingers (model, tt), logic_pfd_same_edge | | 65; 132; 42 | | |

The whole CI run (set-up, tests, `signoff run` with its three faults) took 1940 s (32 minutes) of
wall time and 127.6 CPU minutes by its shell's `times`; the benches' own cpu_s add up to 141
minutes. Both are within the 180 CPU minutes that let a 2-core machine finish within 120 minutes,
with the phase bench and the logic's flow (22 budgeted minutes) not built yet. The loop bench at
fast and the osc bench at -40 C are still over their own budgets, which `signoff/pending` lists.
An earlier CI run of 21 December 2026 on commit 8df6d6c, before the ten-cycle, div and settling
runs were cut, took 2138 s and 136.6 CPU minutes. The CI runs of 20 December 2026 (commits c527a0d
and b250abd) took 241 and 218 CPU minutes.

A later CI run on commit db21b81, which added collector cascodes to the bias block and window comparator for bias_hbt_vce, ended in an error: the drift bench's operating point at tt and 125 C found no solution. That change was reverted (`doc/attempts`). The CI run of the revert (commit 7ee41ae, started 06:03 UTC) ended SIGNOFF OPEN with the same failing items as the CI run above, in 2056 s of wall time and 140.4 CPU minutes.

The crossings (`make crossings`) cost about 2700 CPU s, 2492 of them in the div bench.
