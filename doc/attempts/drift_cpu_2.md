# drift CPU, attempt 2: klu transients only

## Change

As attempt 1, but the search keeps 25 steps a cycle of 6 GHz, so the curve and push runs keep the
CI run's tops to within a few ppm. The search, curve and push transients run on KLU from the
sparse solver's operating point, every node held there through the transient's own operating
point.

## Runs

drift bench through `signoff sim` at each corner and supply, ring, outbuf, bias and cp as
schematic transistors, 21 December 2026, 21:45 to 22:07 UTC, on the same shared machine as
attempt 1. Runs of slow at 2.375 V and fast at 2.625 V repeat the corner's own run.

| corner, supply | CPU s, CI (bias, search, curves, push) | CPU s, attempt 2 (bias, search, curves, push) | supply_pushing, CI / attempt 2 |
|---|---|---|---|
| tt, 2.5 V | 305.8 (15.2, 62.0, 192.1, 36.5) | 279.4 (18.1, 61.3, 165.2, 34.7) | 0.0201 / 0.0265 |
| tt, 2.375 V | 291.4 (15.0, 61.0, 182.4, 32.9) | 237.9 (19.7, 54.7, 131.2, 32.3) | 0.0358 / 0.0358 |
| tt, 2.625 V | 301.2 (15.1, 59.3, 192.6, 34.2) | 276.7 (18.9, 56.3, 166.3, 35.1) | 0.0187 / 0.0191 |
| slow, 2.375 V | 252.7 (15.3, 61.1, 141.3, 35.1) | 209.5 (15.5, 51.0, 108.6, 34.4) | 0.0898 / 0.0898 |
| slow, 2.375 V (repeat) | 240.7 (16.8, 62.0, 129.1, 32.8) | 206.6 (14.8, 55.3, 108.7, 27.9) | 0.0898 / 0.0898 |
| slow, 2.625 V | 221.8 (17.4, 56.0, 121.2, 27.1) | 193.9 (15.9, 41.0, 101.4, 35.6) | 0.0803 / 0.0803 |
| fast, 2.625 V | 357.8 (17.8, 70.1, 244.2, 25.7) | 326.1 (16.3, 55.1, 218.3, 36.3) | 0.0493 / 0.0461 |
| fast, 2.375 V | 266.1 (14.1, 58.4, 165.1, 28.6) | 252.6 (11.9, 53.7, 155.6, 31.4) | 0.0761 / 0.0718 |
| fast, 2.625 V (repeat) | 320.3 (16.2, 62.0, 213.9, 28.2) | 264.5 (17.2, 50.4, 163.1, 33.8) | 0.0493 / 0.0461 |

Every other figure is the CI run's, or within 0.3 mV and 0.0002 of it, at every corner and supply.

The push run of tt at 2.5 V and -40 C was run again by hand from its deck. KLU and the sparse
solver read the same 2.911789 and 2.911090 GHz (push 0.0265). The sparse solver at the CI run's
step, 3 ppm longer, read 0.0201, as the CI run did. At half the step it read 0.0366, and with a
4 ns hold 0.0143 over the last 1 ns and 0.0350 over the last 3 ns.

## Result

Not met. The runs took 194 to 326 CPU s, 5 to 18% below the CI run. KLU cut the factor and solve
time, but the device load, 80% of a run, stays, and the curve runs keep their points because the
lock vctrl follows the ring's frequency error.

supply_pushing is not resolved by its push runs: a 3 ppm change of the step moved it by a third at
tt, and at slow its 0.0898 lies closer to the 0.1 limit than that spread.
