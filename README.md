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

Figures at the typical corner (tt, 2.5 V and 1.2 V, 27 C) from schematic runs, each naming the run
that made it. The loop bench prints every one of them; `make loop` runs it.

@RESULTS@

Rows not met yet, and every part of the specification not built yet, are listed in
`signoff/pending` with their reasons; CI prints that file after the sign-off run.

## Set-up

The loop at typical (the settling run and the ten-cycle transistor run), printing its figures and
writing `doc/plots/lock_tt.png`:

    make loop

The tests (measurement code, the FDMP reference and the modulator's Icarus test):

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
| tb/ | the benches: `loop.py`, `div.py`, the ring measurement, the settling run and the tuning sweep |
| model/ | measurement code, waveform reader, FDMP reference and plots |
| signoff/ | the locked limits (an equal copy), the configuration and the pending list |
| doc/ | the design review table, design failures and plots |
| tests/ | pytest tests, tests/cases for inputs the project writes, tests/fixtures for files from elsewhere |

## Benchmark

@BENCHMARK@
