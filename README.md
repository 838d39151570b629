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
            \--> mash111 (S = 4 + y) on fdiv
bias (vbn, iptat, vpreset, vth_lo, vth_hi) and window_comp (drift_lo, drift_hi) serve the loop
```

## Results

Figures from schematic runs, each naming the run that made it. The loop bench prints every loop
figure; `make loop` runs it at typical. "CI run" is one whole `.ci/run` on a clean clone of this
revision on 20 December 2026, which ran every bench at tt, slow and fast. Corners: tt is
2.5 V, 1.2 V and 27 C; slow is ss, 2.375 V, 1.14 V and 125 C; fast is ff, 2.625 V, 1.26 V and -40 C.

| Row or figure | Limit | tt | slow | fast | Run | Source | State |
|---|---|---|---|---|---|---|---|
| lock_tt, lock: slope of the PFD phase error over the last microsecond | 10 ppm | 0.39 ppm | 0.58 ppm | 2.86 ppm | loop bench, settling run (3.5 us from vpreset, 1.5 ns off in phase), CI run | behavioural ring and dividers, pfd, cp, loop_filter and bias as schematic transistors | met at every corner |
| mean phase error over that microsecond | | 4.1 ps | 15.3 ps | 8.1 ps | same | same | |
| settling time (16-cycle mean inside 20 ps of its final value) | | 1.54 us | 2.06 us | 1.33 us | same | same | |
| count_tt, count: wrong or missing cycles of ten | 0 | 0 | 6 | 0 | loop bench, ten-cycle run, CI run | all fourteen blocks as schematic transistors, mash111 in d_cosim | met at tt and fast, open at slow |
| sign_tt, sign: pump charge against the preset error | +1 | +1 | +1 | +1 | same | same | met at every corner |
| power: both supplies, every analog block | 120 mW | 77.2 mW | 61.2 mW | 92.0 mW | same | same | met (row at tt) |
| divider latency, multiplexer edge to fdiv | | 416 ps | 576 ps | 308 ps | same | same | |
| div_count: wrong cycles of the S sequence 8, 1, 8, 8, 1, 1, 4, 8, 1, 4 | 0 | 0 | 6 | 0 | div bench, CI run | ring, prescaler and counters as schematic transistors | met at tt and fast, open at slow |
| narrowest multiplexer output pulse | | 112.6 ps | 9.8 ps | 126.1 ps | same | same | a runt at slow |
| bias_startup: vbn within 2% after a 2 ns supply ramp | 50 ns | 19.6 ns | 39.7 ns | 29.6 ns | bias_startup deck, CI run | bias and window_comp as schematic transistors, tails on vbn as HBT units | met |
| bias_hbt_vce: largest vce of a conducting HBT during power-up | 1.6 V | 2.35 V | 1.30 V | 2.49 V | same | same | open at tt and fast |
| band and lock vctrl for 2.970 GHz | 0.7 to 1.7 V | 7, 1.285 V | 3, 1.219 V | 13, 1.155 V | loop bench, ring runs with their loads, CI run | schematic | |
| ring gain at the preset band and vpreset | | -0.99 GHz/V | -0.62 GHz/V | -1.17 GHz/V | same | schematic | twice the -0.45 GHz/V design point at tt |
| vpreset | | 1.191 V | 1.000 V | 1.317 V | loop bench, bias operating point, CI run | schematic | |
| pump code chosen from the gain | | 00 | 00 | 00 | loop bench | | |

The bias_startup and bias_hbt_vce rows are the project's own. The ring frequency figures come
from runs at 50 time steps a ring cycle, which read about 0.17% above the small-step limit, so the
lock vctrl reads about 5 mV high.

The div bench counts the ten cycles that follow the restart cycle. The cycle that starts at hold
release carries the prescaler's own start-up, so it runs at S = 4 and is not counted, and each
counted cycle is measured against the ring period inside it, because self-heating still moves the
ring for some nanoseconds after release. The ten-cycle run leaves the restart cycle out the same
way and places the reference from the second fdiv edge.

The ten-cycle run starts from a held state, because no operating point of the whole chip converges
and every transient in which vbn rises freely through the tails' switch-on stops on a NaN in the
HBT self-heating model (the solver, see `doc/failures.rst`). A 2 ns power-up with `uic` sets the
logic, the held operating point of the bias block and pump places vctrl and the pump's replica loop,
the ring then starts for 12 ns with vbn held by a bench source, and the loop run starts from the
last point of that run without the source. The run steps at 4 ps and is repeated at a smaller step
where it stops on a time step too small. The ring on the whole chip runs 0.3 to 2% below the ring
bench's frequency at the lock vctrl, so the phase error also grows from that offset in the first
cycles. Both that drift and the preset error lag, so correction_sign does not tell the two apart,
and a run with the opposite preset error has not been made.

The tuning curves at typical are in `doc/plots/tuning_tt.png` (`make tuning`, ring runs with their
loads, schematic) and the settling run's ring frequency and phase error in `doc/plots/lock_tt.png`
(from the CI run's settling run at typical).

Rows not met yet, and every part of the specification not built yet, are listed in
`signoff/pending` with their reasons. CI prints that file after the sign-off runs.

## Set-up

The loop at typical (the ten-cycle transistor run and the settling run), printing its figures and
writing `doc/plots/lock_tt.png`:

    make loop

The tests (measurement code, the deck runner, the bias start-up deck's measures, the FDMP
reference and the modulator's Icarus test):

    make test

The project needs these tools on the machine: `signoff` (the sign-off command), ngspice 45 with
its XSPICE code models and the Icarus d_cosim bridge, Icarus Verilog 13, Python 3.11 with `venv`,
GNU make, and the IHP SG13G2 kit under `$PDK_ROOT`. The Python packages (NumPy, SciPy,
matplotlib, cocotb, pytest) are installed from PyPI into `.venv` by `make venv`. Every package the
specification names is served, so none was replaced.

Sign-off is `signoff run signoff/gimbalclock.toml`. Only a last line of `SIGNOFF PASS` is signed
off. While rows stand in `signoff/pending` the run ends `SIGNOFF OPEN`.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top level `gimbalclock.spice` that the benches include |
| rtl/ | the MASH 1-1-1 modulator and its d_cosim wrapper |
| tb/ | plain ngspice decks (`*.sp`, parameters at the top) and the command benches that run them: `loop.py` (ring search, ten-cycle run, settling run), `div.py`, the ring measurement and the tuning sweep |
| model/ | measurement code, waveform reader, FDMP and MASH references and plots |
| signoff/ | the locked limits (an equal copy), the configuration and the pending list |
| doc/ | the design review table, design failures and plots |
| tests/ | pytest tests, tests/cases for inputs the project writes, tests/fixtures for files from elsewhere |

## Benchmark

CPU seconds of one ngspice thread a run, from the CI run above on this 8-core machine, where all
nine bench runs went side by side.

| Bench and run | tt | slow | fast |
|---|---|---|---|
| loop: bias operating point | 0.5 | 1.3 | 1.2 |
| loop: ring search, frequency and gain at vpreset | 69 | 63 | 80 |
| loop: ten-cycle run, bias and pump operating point | 2.1 | 2.5 | 1.9 |
| loop: ten-cycle run, 2 ns power-up | 6.6 | 6.1 | 5.9 |
| loop: ten-cycle run, held state and 12 ns ring start | 301 | 291 | 194 |
| loop: ten-cycle run, ten cycles (about 104 ns at 4 ps) | 1458 | 1380 | 1765 |
| loop: settling run, 3.5 us | 482 | 525 | 496 |
| loop: whole bench | 2318 | 2268 | 2543 |
| div: band search | 42 | 33 | 30 |
| div: S sequence on transistors | 892 | 547 | 597 |
| div: whole bench | 934 | 580 | 627 |
| bias_startup deck (300 ns) | about 40 | about 40 | about 50 |

The loop bench is over its budget of 20 CPU minutes a run and the div bench over its 11 minutes at
tt, where a run that stopped on a time step too small was repeated at a smaller step. The whole
CI run (tests and `signoff run`) took 2603 s (43 minutes) of wall time and 158 CPU minutes. A second CI run on
a clean clone (before the last removal of unused code from the loop and div benches) gave the same figures in 2847 s (47 minutes) and 167 CPU minutes, with the loop
bench at 2473, 2293 and 2777 CPU s (tt, slow, fast). Both are inside the 180 CPU minutes that let a
2-core machine finish CI within its 120 minutes, but with little room for the benches to come.
