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
revision (RUNDATE), which ran every bench at tt, slow and fast.

RESULTS_TABLE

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
loads, schematic) and the settling run's phase error and control voltage in `doc/plots/lock_tt.png`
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

CPU and wall time on this 8-core machine, one ngspice thread a run, with other work running beside.

| Run | CPU | Wall |
|---|---|---|
| div bench at typical (band search, then the sequence on transistors) | 1717 s | about 29 min |
| loop bench at typical (bias, ring runs, latency, settling run of 5 us) | 1590 s | about 29 min |
| settling run of 5 us alone | 950 to 980 s | about 16 min |
| one whole `.ci/run` (tests and `signoff run`, benches at three corners side by side) | | 1994 s (33 min) |
