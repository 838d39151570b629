# div bench CPU, attempt 1: a longer time step for the sequence run

## Change

The sequence run of the div bench sat at its step ceiling of 6.73 ps (50 steps a ring cycle) at
every time point, so its cost was set by the ceiling and by the Newton iterations a point. The
ceiling was raised for the first run of the ladder to 10 ps, and a run that stops on a time step
too small is repeated at 50 steps a cycle and then at 0.95 and 0.9 of that step. The circuit and
the stop time are unchanged, and the bench prints the same figures except one FDMP period at slow
(see below).

## Runs

Schematic runs of the div deck with the band, vctrl and vbn that the bench found at each corner,
one ngspice thread, 21 December 2026. The 6.73 ps rows are the CI run of commit 0e4a09a, whose
CPU was taken on a loaded machine.

| corner | step | time points | iterations | sequence CPU s | ring GHz | retime_margin ps | relatch ps | outcome |
|---|---|---|---|---|---|---|---|---|
| tt | 4 ps (reference) | 25773 | 90878 | 1036.9 | 2.9608 | 67.9 | 135.2 | ran |
| tt | 6.73 ps | 15336 | 65569 | 806.3 | 2.9624 | 67.5 | 134.7 | ran |
| tt | 6.73 ps, reltol 6e-3 | 15334 | 63139 | 696.0 | 2.9623 | 67.6 | 134.7 | ran |
| tt | 10 ps | 10356 | 50693 | 599.4 | 2.9660 | 67.0 | 134.1 | ran |
| tt | 11.5, 12.8 and 13.5 ps | | | | | | | stopped at 3.23, 2.44 and 1.80 ns |
| slow | 6.73 ps | 15337 | 55658 | 695.9 | 2.9518 | 57.8 | 119.1 | ran |
| slow | 10 ps | 10357 | 43296 | 471.0 | 2.9496 | 57.6 | 118.9 | ran |
| fast | 6.73 ps | 15336 | 92628 | 1139.6 | 2.9684 | 71.9 | 143.3 | ran |
| fast | 8 ps | 12923 | 86001 | 1105.2 | 2.9721 | 71.7 | 142.7 | ran |
| fast | 9, 9.5 and 10 ps | | | | | | | stopped at 1.26, 1.85 and 1.84 ns |

Every run counted all ten cycles right, and no cycle ratio moved by more than 0.0013 from the
6.73 ps run. The ring frequency error against the 4 ps run grows with the square of the step
(0.05% at 6.73 ps, 0.18% at 10 ps). At 10 ps the retime margin reads 0.9 ps low and the other
margins up to 1.2 ps low (0.5 ps at 6.73 ps), against a row margin of 33 ps or more. At slow the narrowest multiplexer pulse, a runt that no row reads, went
from 6.2 to 4.3 ps, and the last FDMP period (fdmp_period_82) fell after the stop time.

Every stopped run ended on "timestep too small" after "The temperature limiting function
received NaN", reported at the tail HBT of cmos2cml, within the first 3.6 ns while the FDMP still
runs irregularly under hold. Short runs of the first 3 to 8 ns tried the usual remedies. At fast
and 10 ps, itl4=6, Sparse instead of KLU and a 2 ns supply ramp stopped at about the same point,
and gmin=1e-10 ran through 8 ns. At 13.5 ps gear integration (typical), a cascode bias held at 0.62 vdd
until 3 ns (typical) and gmin=1e-10 (typical and fast) all stopped before 3.6 ns. With self-heating
switched off in that one HBT (a scratch copy of the cells, fast, 10 ps), the run stopped at the
same time point on the next HBT (the follower of cml2cmos), so the NaN enters the whole solution
there and the device named is not its source.

## Outcome

With the ladder the sequence run takes 10 ps at typical and slow and falls back to 6.73 ps at
fast after a first run that stops near 1.8 ns. The whole bench (signoff sim, one job, 21 December
2026, 21:28 to 22:12 UTC, the fast run alongside a second ngspice) printed these figures.

| corner | cpu_s before (CI) | cpu_s after | search_cpu_s | sequence_runs | max_step_ps | retime_margin ps | count_errors |
|---|---|---|---|---|---|---|---|
| tt | 843.7 | 640.8 | 32.8 | 1 | 10.000 | 67.0 | 0 |
| slow | 739.8 | 517.0 | 35.2 | 1 | 10.000 | 57.6 | 0 |
| fast | 1200.7 | 1242.1 | 52.4 | 2 | 6.734 | 71.9 | 0 |

The fast run's figures are those of the CI run, digit for digit. The bench's CPU falls by 384 s
over the three corners, and fast stays far above the 11 CPU minutes a run of the architecture
(Benches and rows). At fast the iterations a point rise with the step (6.04 at 6.73 ps, 6.65 at
8 ps), so a longer step there would save little even without the stop.
