# CPU budget, attempt 1: the benches' steps, solvers and runs

## Change

The whole sign-off of commit 0e4a09a took 305.5 CPU minutes (CI run of 21 December 2026, 8 cores)
against 180. The benches' own cpu_s added up to about 300 of them: loop 91, div 46, osc 45,
drift 43, model 20, pump 11, the three faults 10, preset_gain 9, ratings 7, phase 7 in both
configurations, standby 5, bias_startup 3, preset 2 and logic 2. No cell, row or limit changed.
Each bench's change has its own record, with the accuracy check behind it:

| bench | change | record |
|---|---|---|
| loop | the ring start and the loop in one run with vbn held through a bench switch for 8 ns, at a 10 ps step limit in place of 6.7 ps (held run) and 4 ps (ring start) | doc/failures.rst, Ten-cycle loop run and Bench measures and cost |
| div | the sequence run at 10 ps first, repeated at 50 steps a cycle where it stops | div_cpu_1 |
| osc | transients on KLU from every node of the sparse operating point, 25 steps a cycle, shorter pilot runs | osc_cpu_1 |
| drift | transients on KLU from the sparse operating point; a coarser search step was tried and dropped | drift_cpu_1, drift_cpu_2 |
| model | kick runs on KLU, shorter ring settles, a coarser start-up step, a shorter latency run with its own bias deck | model_cpu_1 |
| pump | shorter law windows | pump_cpu_1 |
| preset_gain | shorter ring settles | preset_gain_cpu_1 |

Tolerances were tried on the div run at fast and -40 C (25 ns of the sequence, 3751 time points):
vntol 1e-4, abstol 1e-8 or both cut the Newton iterations by 1 to 3% (22367 against 21775 to 22169)
and gear stopped after 372 points, so the tolerances stay. Steps above 10 ps stop on the
self-heating HBT's NaN (a ten-cycle run at a 30 ps limit at 61 ps, the div run above 10 ps at tt).

## Runs

The development runs of each bench at the three corners (`signoff sim`, 21 December 2026, a
shared machine with a load of about 7) gave, in CPU s a run:

| bench | before (CI run of 0e4a09a) | after |
|---|---|---|
| loop | 1745 / 1655 / 2073 | 1502 / 1434 / 1970 |
| div | 844 / 740 / 1201 | 641 / 517 / 1242 |
| osc, -40 C and 125 C | 550, 350 / 501, 343 / 540, 422 | 204, 129 / 239, 158 / 266, 230 |
| drift, nine runs | 222 to 358 | 194 to 326 |
| model | 346 / 372 / 472 | 276 / 338 / 282 |

The same deck read up to a third more CPU on the loaded machine than on a quiet one, so a single
figure carries that much noise.

## Figure

The whole CI run of commit f0b7082 (21 December 2026, clean clone, empty HOME, 8 cores with nothing
else running) took 241.5 CPU minutes of user time and 1.9 of system time, and 2907 s of wall time,
against 305.5 CPU minutes and 3963 s before. By the benches' own figures: loop 76, div 39, drift 34,
osc 21, model 14, pump 11, faults 9, preset_gain 8, ratings 7, phase 7, standby 5, bias_startup 3,
preset 2, logic 1. Every row kept its state; the figures that moved are in the README's results.
Still over 180. The Newton iterations a time point (4.3 at tt, 6 to 7 at fast and -40 C) and the
device count of the transistor runs (523 HBTs, 774 MOS and 325 resistors in the ten-cycle run)
set what remains, and the step limits sit at the HBT model's NaN.
