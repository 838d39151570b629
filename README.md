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
bias (vbn, iptat, vpreset, vth_lo, vth_hi) and window_comp (drift_lo, drift_hi) serve the loop;
preset_ref moves the filter's preset target by -0.25 V or +0.25 V (preset_dn, preset_up)
```

The counter's terminal count is retimed in two steps. Phases 0 to 3 sample the counter's own
copy, and phases 4 to 7 sample a copy re-latched on the ph2 rise, so every sampling has about a
quarter ring period of margin each side while the FDMP edge keeps its timing. The logic is
described in `doc/logic.rst`.

## Results

Figures from schematic runs, each naming the run that made it. "CI run" is the whole `.ci/run` on a
clean clone of commit f0b7082 with an empty HOME, started at 22:42 UTC on 21 December 2026. It ran
every bench at tt, slow and fast, the osc and preset_gain benches at -40 and 125 C of each, the
drift bench at both supply ends, the ratings, preset and standby benches at both temperature and
supply ends, and the drawn ring's drc, lvs and pex. Every row has a figure at every point it runs
at, and every row is met except those in `signoff/pending`, on the schematic ring. The drawn ring
misses band_high, and at slow it misses the drift row and cannot calibrate (see the drawn ring
below). Corners: tt is 2.5 V, 1.2 V and 27 C; slow is ss, 2.375 V, 1.14 V and 125 C; fast is ff,
2.625 V, 1.26 V and -40 C. Rows marked as the project's own are not in the specification's limits.

| Row or figure | Limit | tt | slow | fast | Run | Source | State |
|---|---|---|---|---|---|---|---|
| lock_tt, lock: slope of the PFD phase error over the microsecond before the ratio step | 10 ppm | 3.47 ppm | 0.18 ppm | 1.63 ppm | loop bench, settling run (from vpreset, 1.5 ns off in phase, lock window 2.5 to 3.5 us, ratio step at 3.5 us, stop at 4.1 us); CI run | behavioural ring and dividers, pfd, cp and loop_filter as schematic transistors, bias at its operating point | met |
| mean phase error over the lock window | | 6.1 ps | 58.6 ps | 9.1 ps | same | same | |
| settling time (16-cycle mean inside 20 ps of its final value) | | 1.38 us | 1.98 us | 0.59 us | same | same | |
| model_phase_step: largest difference of the phase-step responses, share of the 1.5 ns step | 20% | 3.4% | 6.7% | 2.3% | loop bench, settling run against `model/loop.py`; CI run | model fed by the corner's filter ac and pump dc runs, the ring's gain and the divider latency | met |
| model_freq_step: largest difference after the ratio step 24.75 to 24.625, share of the model's peak | 20% | 10.9% | 7.9% | 14.1% | same | same | met |
| count_tt, count: wrong or missing cycles of ten | 0 | 0 | 0 | 0 | loop bench, ten-cycle run; CI run | all blocks as schematic transistors, mash111 in d_cosim | met |
| sign_tt, sign: pump charge against the preset error | +1 | +1 | +1 | +1 | same | same | met |
| power: both supplies, every analog block | 120 mW | 83.0 mW | 64.8 mW | 99.2 mW | same | same | met (row at tt) |
| divider latency, multiplexer edge to fdiv | | 417 ps | 584 ps | 308 ps | same | same | |
| band, lock vctrl for 2.970 GHz | 0.7 to 1.7 V | 7, 1.267 V | 3, 1.220 V | 11, 1.294 V | loop bench, ring runs with their loads, vbn from the bias block | schematic | |
| ring gain at the preset band and vpreset; pump code picked | | -0.51 GHz/V, 1 | -0.33 GHz/V, 3 | -0.68 GHz/V, 0 | same | schematic | |
| div_count: wrong cycles of the S sequence 8, 1, 8, 8, 1, 1, 4, 8, 1, 4 | 0 | 0 | 0 | 0 | div bench; CI run | ring, prescaler and counters as schematic transistors, vbn from the bias block's start-up | met |
| retime_margin (project's own): least data-to-clock separation at the retime flops | 25 ps | 67.0 ps | 57.6 ps | 71.9 ps | same | same | met |
| band_low: lowest frequency in the window, at -40 / 125 C | 2.8 GHz | 1.989 / 2.007 | 1.677 / 1.703 | 2.385 / 2.391 | osc bench, CI run | ring and outbuf as schematic transistors, vbn and vpreset from the bias block | met |
| band_high: highest frequency in the window, at -40 / 125 C | 3.15 GHz | 4.664 / 4.232 | 3.993 / 3.609 | 5.518 / 5.022 | same | same | met on the schematic ring; fails on the drawn ring at tt and 125 C and at slow |
| band_overlap: least overlap of adjacent bands, at -40 / 125 C | 30% | 57.6 / 59.7 | 51.4 / 51.4 | 64.7 / 67.5 | same | same | met |
| gain_flatness_low and _high (project's own): gain at the window's ends over mid-window, at -40 / 125 C | 0.5 to 2 | 0.91 to 1.09 / 0.74 to 1.26 | 0.88 to 1.12 / 0.71 to 1.29 | 0.92 to 1.08 / 0.74 to 1.26 | same | same | met |
| band_centring (project's own): bands between the band picked at vpreset and either end of the bank, at -40 / 125 C | 1 | 7 / 7 | 4 / 4 | 4 / 2 | same | same | met |
| drift: least margin to the window, band chosen at one end run at the other | 0 mV | 397.7 mV | 29.1 mV | 248.5 mV | drift bench, CI run | ring as schematic transistors, vbn, vpreset and the pump current from an operating point of ring, bias and cp | met on the schematic ring; fails on the drawn ring at slow |
| drift_bracket (project's own): worse of the two bands that bracket the search target, at 2.375 / 2.625 V | 0 mV | 214.9 / 201.6 | 29.1 / 67.9 | 269.4 / 196.1 | same | same | met |
| supply_pushing (project's own): df/dvdd at vpreset over the gain there, worse temperature end, at 2.375 / 2.625 V | 0.1 | 0.036 / 0.019 | 0.090 / 0.080 | 0.072 / 0.046 | same | same | met as printed; the figure moves by about 0.01 with the push run's step and window, so slow's margin is not resolved (`signoff/pending`) |
| band_centring_supply (project's own): the same distance for the bands the drift bench picks, at 2.375 / 2.625 V | 1 | 7 / 7 | 4 / 4 | 2 / 2 | same | same | met |
| icp_kvco_drift (project's own): Icp |Kvco| hot over cold, at 2.375 / 2.625 V (the CI run printed them; the row was judged at each corner's own supply then: 1.02, 0.86, 1.14) | 0.8 to 1.25 | 1.005 / 1.019 | 0.859 / 0.852 | 1.102 / 1.142 | same | same | met |
| bw_typ, bw: loop bandwidth | 2 MHz +-5%; 1.4 to 2.8 MHz | 1.98 MHz | 2.12 MHz | 1.94 MHz | model bench, CI run | model fed by schematic block runs at the corner | met |
| pm: phase margin | 50 deg | 54.1 | 50.8 | 54.9 | same | same | met |
| pm_swap (project's own): least margin with the code set at one temperature end and run at the other | 50 deg | 51.8 | 52.3 | 54.0 | same | same | met |
| model delay: divider and pfd and pump turn-on | | 1039 ps | 1417 ps | 777 ps | same, from its own prescaler and pfd runs | schematic | |
| relock: to 50 ppm after 1 ms of standby | 4 us | 1.20 us | 1.25 us | 1.10 us | same | same | met |
| jitter: 100 kHz to 60 MHz, an estimate | 12 ps | 4.66 ps | 4.74 ps | 4.13 ps | same | estimate from .noise and the ring's impulse sensitivity | met (row at tt) |
| emi (stretch): spread peak below the unspread peak, average detector | 14 dB | 18.7 dB | | | same | model | met |
| ref_spur: reference spur, spreading off | -35 dBc | -70.9 dBc | -74.7 dBc | -69.8 dBc | pump bench, CI run | pump, filter, pfd and bias as schematic transistors, with the ring and its loads measured in the same bench | met |
| ref_spur_mismatch: worst of 10 samples | -35 dBc | -58.1 dBc | | | same | same | met |
| preset_offset_dn, preset_offset_up (project's own): preset target less vpreset, over both temperature and supply ends | -0.3 to -0.2 V; 0.2 to 0.3 V | -0.245 to -0.243; 0.244 to 0.260 | -0.246 to -0.244; 0.244 to 0.259 | -0.244 to -0.242; 0.244 to 0.260 | preset bench, CI run | bias, preset_ref and loop_filter as schematic transistors | met |
| preset_gain (project's own): gain from the two preset levels against the ring's own at vpreset, at -40 / 125 C | 10% | 2.9 / 0.9% | 3.1 / 0.2% | 3.4 / 1.2% | preset_gain bench, CI run | the above with the ring and its loads | met |
| standby_power (project's own): both supplies in standby, over both temperature and supply ends | 8 mW | 3.11 to 4.65 mW | 2.82 to 4.10 mW | 3.53 to 5.31 mW | standby deck, CI run | every block as schematic transistors, mean over 200 to 500 ns | met |
| ratings_hbt_vce (project's own): largest vce of a conducting HBT, over both temperature and supply ends | 1.6 V | 1.47 | 1.49 | 1.57 | ratings bench, CI run | every CML block, bias and comparators at static operating points | met |
| ratings_lv_vds and _vgs, _vgd (project's own): thin-oxide MOS, over both ends | 1.6 V | 1.32 | 1.30 | 1.35 | same | same | met |
| ratings_hv_* (project's own): thick-oxide MOS, over both ends | 3.0 V | 2.63 | 2.63 | 2.63 | same | same | met |
| logic_bench, logic_cases, logic_reset | 0, 8, 0 | 0 failures, 10 cases, 0 unknown | | | logic bench, CI run | RTL in Icarus around the behavioural loop, plant from model-bench runs | met |
| bias_startup (project's own): vbn within 2% after a 2 ns supply ramp | 50 ns | 30.0 ns | 39.6 ns | 29.8 ns | bias_startup deck, CI run | bias and window_comp as schematic transistors | met |
| bias_hbt_vce (project's own): largest vce of an HBT carrying over 1 uA during power-up | 1.6 V | 1.28 V | 1.29 V | 1.32 V | same | same | met |
| ring drawn: area; wiring on each phase node | | 93,376 um2; 41.3 to 44.7 fF | | | `signoff run signoff/ring.toml` in the CI run (drc 0 errors, lvs match) and `layout/phase_wiring.py` on its extraction | extracted layout | |
| phase_spacing: adjacent-phase spacing error at 3 sigma of 20 mismatch samples, band 7 at vpreset, schematic ring / extracted ring | 3 ps | 2.65 / 2.95 ps | 4.02 / 3.79 ps | 2.07 / 2.50 ps | phase bench, `signoff sim` of both configurations, 21 December 2026, 17:49 to 18:29 UTC (`doc/attempts/phase_spacing_1.md`) | schematic; extracted layout (capacitance) with its loads from their schematics | met at tt, where signoff draws the samples; missed at slow in these dev runs |
| phase spacing error with no mismatch, schematic / extracted | 0.5 ps (architecture's systematic share) | 0.14 / 0.88 ps | 0.22 / 1.02 ps | 0.15 / 0.86 ps | same | same | |

The ring's loads copy the gate drive of a diode-connected hv PMOS at vdd, which carries a fixed HBT
sink current less a current that vctrl sets in a degenerated lv NMOS, so the loads' drive no longer
follows the supply and the gain stays negative. The sink's emitter resistor is partly rhigh, so the
sink rises hot and the ring at band 7 and 1.2 V drifts 2.6 to 2.7% from -40 to 125 C (it drifted
12%). Every first-level tail of the ring and the prescaler carries a collector drop. In standby the
prescaler's tails switch off with the oscillator enable, as the ring's do. For the sequencer's gain
counts, preset_ref moves the preset target 0.25 V below or above vpreset. The bias block's PTAT
core and the window comparator's bias HBT take their collectors through cascodes, so no HBT sees
more than 1.32 V during power-up.

Every operating point of a deck with the bias block or the ring comes from ngspice's gmin stepping,
because its plain Newton start does not converge for the npn13G2 away from 27 C. Those decks use
the sparse solver, because KLU's singular matrices lost the stepping's path at isolated points
(`doc/failures.rst`); on the drift bench's supply sweep one operating point of 244 is still lost
(slow, 2.475 V, -40 C, `signoff/pending`). The osc and drift transients and the model bench's kick
runs then run on KLU, the first two from every node of the sparse operating point held as an
initial condition, and a transient that fails on KLU runs again on the sparse solver.

The ring is drawn by `layout/ring.py` (`doc/layout.rst`, `doc/plots/ring_layout.png`). Its
extraction is not yet in the loop's benches: in a scratch run at tt, band 7 and 1.2 V without its
loads it ran at 2.31 GHz against the schematic's 3.24 GHz, so the band plan must be re-centred on
the extraction first. As drawn, the bands do not reach 3.15 GHz at tt and 125 C or at slow, and at
slow no band reaches 2.97 GHz, so the calibration there ends in cal_fail and the loop does not lock.

The jitter figure is an estimate: ngspice has no periodic noise analysis and its devices are silent
in transient, so the ring's part comes from its impulse sensitivity function (charge kicks in one
transient) and .noise at the cycle's bias points, and the pump, R1, R3, reference and modulator
parts from the model. By source at tt (CI run): ring 4.49 ps, pump 0.89 ps, modulator 0.85 ps, R1
0.23 ps, R3 0.24 ps, reference 0.13 ps. The kick and noise runs hold vbn at the bias block's
operating point. On an earlier ring the ideal diode that fed vbn had raised the impulse
sensitivity about 4.5 times, and the change took the ring's part from 5.2 to 2.1 ps (model bench
runs while designing).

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
the ring then starts for 8 ns with vbn held through a bench switch, and the loop goes on in the
same run with vbn free. The run steps at 10 ps (about 34 steps a ring cycle) and is repeated at a
smaller step where it stops on a time step too small.

The crossings (`make crossings`, outside CI) ran the div, pump and bias_startup benches at four
conditions that the corners keep apart: ss at -40 C, ff at 125 C with the low supplies, and the
passives against the devices each way. `doc/crossings.rst` has the runs of 21 December 2026 on the
earlier ring: div_count, retime_margin and ref_spur were met at all four, and bias_hbt_vce was
missed at all four with the bias block of that time. The bias block's cascodes gave 1.21 to 1.30 V
at the four in the bias_startup deck (`doc/attempts/bias_hbt_vce_2.md`). The preset bench ran at
the four crossings too and met its rows there. The div, pump and bias_startup crossings were not
run again on the present ring. `make drift-sweep` ran the drift bench over vdd 2.375 to 2.625 V in
25 mV steps on the present ring and bias block, and its table is in the same document: every row
is met wherever it gave a figure, with 29.1 mV the least margin (slow, 2.375 V).

The plots are `doc/plots/lock_tt.png` and `doc/plots/step_tt.png` (the CI run's settling run at
typical, against the model in the second), `doc/plots/phase_noise_tt.png` (the CI run's model
bench at typical, an estimate), `doc/plots/tuning_tt.png` (`tb/tuning.py` on the
netlist of the CI run's model bench at typical, ring runs with their loads at 27 C and vbn from the
bias block, schematic, run at 17:45 UTC) and `doc/plots/ring_layout.png` (the drawn ring,
from `make layout-plot`).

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

Sign-off is `signoff run signoff/gimbalclock.toml` for the loop and, after `make layout`,
`signoff run signoff/ring.toml` for the drawn ring. Only a last line of `SIGNOFF PASS` is signed
off. While rows stand in `signoff/pending` the run ends `SIGNOFF OPEN`.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top level `gimbalclock.spice` that the benches include |
| rtl/ | the logic (`gimbalclock_logic` and its modules, see `doc/logic.rst`), the MASH 1-1-1 modulator and its d_cosim wrapper |
| tb/ | plain ngspice decks (`*.sp`, parameters at the top) and the command benches that run them: `loop.py` (ring search, ten-cycle run, settling run), `div.py`, `osc.py`, `drift.py`, `pump.py`, `model.py`, `preset.py`, `ratings.py`, `standby.py`, `logic.py`, `crossings.py`, `drift_sweep.py`, the ring measurement, the tuning sweep and the plots |
| layout/ | the ring's layout script (`make layout` writes `build/gds/ring.gds`), its picture and the phase wiring read from its extraction |
| model/ | the phase-domain model (`loop.py`, `noise.py`), the behavioural loop that the logic bench closes (`plant.py`), the pump code rule, measurement code, FDMP and MASH references and plots |
| signoff/ | the locked limits (equal copies), the configurations (`gimbalclock.toml` for the loop, `ring.toml` for the drawn ring) and the pending list |
| doc/ | the design review table, design failures, the crossings, the attempts at rows still open, the logic's manual and plots |
| tests/ | pytest tests, tests/logic for the logic's cocotb bench and reset test, tests/faults for planted bugs, tests/cases for inputs the project writes, tests/fixtures for files from elsewhere |

## Benchmark

CPU seconds of one ngspice thread a run (each bench's cpu_s), from the CI run above on this 8-core
machine, where nothing else ran. The figures grow with the machine's load: the same deck with the
same Newton iterations read up to a third more CPU on a loaded machine than on a quiet one.

| Bench and run | budget | tt | slow | fast |
|---|---|---|---|---|
| loop: whole bench (ring search, ten-cycle run, settling run) | 1200 | 1464 | 1322 | 1763 |
| loop: ten-cycle run, 8 ns ring start and ten cycles at 10 ps | | 1014 | 855 | 1325 |
| loop: settling run with the ratio step | | 383 | 386 | 339 |
| div: whole bench (sequence runs) | 660 | 609 (1) | 549 (1) | 1170 (2) |
| osc: at -40 C / at 125 C | 300 | 231 / 190 | 213 / 187 | 256 / 206 |
| drift: at the corner's supply, at 2.375 V, at 2.625 V | 180 | 225, 216, 229 | 195, 201, 186 | 241, 233, 287 |
| model | 300 | 263 | 275 | 290 |
| pump: nominal, ring runs included; 10 mismatch samples at tt | 60 | 31; 44 to 60 | 43 | 76 |
| preset: a run (12 runs, both temperature and supply ends) | 120 | 9 to 11 over all corners | | |
| preset_gain: at -40 / 125 C | 120 | 78 / 72 | 97 / 68 | 72 / 74 |
| ratings: a run (4 runs, both temperature and supply ends) | 60 | 21 to 50 | 18 to 57 | 27 to 53 |
| standby: a run (12 runs) | 120 | 26 over all corners, on average | | |
| bias_startup deck | | 60 | 58 | 58 |
| logic (no corners) | 180 | 74 | | |
| phase: 20 mismatch samples at tt, schematic / extracted ring | 240 | 130 / 277 | | |
| ring configuration: drc, lvs, pex | | 23 s of wall time | | |
| faults: cp_dn_sink_fingers (pump at three corners), cp_up_sink_fingers (model at tt), logic_pfd_same_edge | | 169, 278, 91 | | |

The CI run (set-up, tests, the layout, `signoff run` of both configurations with the three faults)
took 2907 s (48 minutes) of wall time on 8 cores and 241.5 CPU minutes of user time and 1.9 of
system time by its shell's `times`, against the 180 minutes that let a 2-core machine finish
inside CI's 120 minutes; `signoff/pending` lists the budget. By the benches' own figures the loop
took 76 CPU minutes, div 39, drift 34, osc 21, model 14, pump 11, the faults 9, preset_gain 8,
ratings 7, the phase bench 7 in both configurations, standby 5, bias_startup 3, preset 2 and
logic 1. The steps, solvers and runs behind these figures are in `doc/attempts/cpu_budget_1.md`;
the run before them (commit 0e4a09a) took 305.5 CPU minutes.

The latest whole CI run, on a clean clone of commit ccbcb4c with an empty HOME (22 December 2026,
19:30 to 19:51 UTC, nothing else running), gave the same sign-off states (spec 47 of 50, faults 3
of 3, ring SIGNOFF PASS) and took 1281 s (21 minutes) of wall time and 104.9 CPU minutes of user
time and 1.0 of system time, against the 180 minutes. Between the table's commit and ccbcb4c no
circuit or deck changed except the model bench's latency bias, and the benches' own cpu_s read 2.2
to 2.4 times lower than the table's (loop 630, 570 and 791 s; div 277, 253 and 514 s; osc at -40 C
101, 91 and 113 s at tt, slow and fast), so that machine ran faster than the one above. The budget
stays listed in `signoff/pending`, because the CI check of commit 77dfeec, on the machine that
judges a landing, took 2779 s of wall time, close to the 2907 s of the run in the table.

The crossings (`make crossings`) cost about 2700 CPU s on the earlier ring, 2492 of them in the div
bench, and `make drift-sweep` about 10,000 CPU s for its 33 runs on the present ring.
