# drift CPU, attempt 1: klu transients and a search step of a 5 GHz ring

## Change

The drift bench was to take at most 150 CPU s a run, against 222 to 358 CPU s in the CI run of
commit 0e4a09a. Two changes were made to the bench, none to a cell or a row.

- The search, curve and push transients run on KLU from the sparse solver's operating point, as
  in the osc bench (osc CPU, attempt 1): every node held at the sparse operating point through the
  transient's own operating point, nodes that reach only the kit's resistors left free, and a
  failed KLU run repeated on the sparse solver.
- The search steps at 25 points a cycle of 5 GHz instead of 6 GHz. Band 3, the fastest the search
  reads, ran at 4.27 GHz at fast and 125 C.

The curve and push runs keep 50 steps a cycle of their tops, because the lock vctrl follows
the frequency error. At 25 steps a cycle the osc bench read 0.33% off a run at 100 steps, which
is about 10 MHz at 2.96 GHz and 25 mV of vctrl at slow's 0.4 GHz/V, against the 29 mV margin of the
drift and drift_bracket rows at slow.

## Runs

drift bench through `signoff sim` at each corner and supply, ring, outbuf, bias and cp as
schematic transistors, 21 December 2026, on a machine shared with other runs (load average 6 to 9
on 8 cores). The CI figures come from the CI run of commit 0e4a09a, which ran on every core at
once. Runs of slow at 2.375 V and fast at 2.625 V repeat the corner's own run.

| corner, supply | CPU s, CI (bias, search, curves, push) | CPU s, attempt 1 (bias, search, curves, push) |
|---|---|---|
| tt, 2.5 V | 305.8 (15.2, 62.0, 192.1, 36.5) | 217.9 (17.5, 50.5, 119.5, 30.4) |
| tt, 2.375 V | 291.4 (15.0, 61.0, 182.4, 32.9) | 247.1 (15.0, 48.6, 147.4, 36.2) |
| tt, 2.625 V | 301.2 (15.1, 59.3, 192.6, 34.2) | 203.7 (19.1, 43.7, 114.7, 26.2) |
| slow, 2.375 V | 252.7 (15.3, 61.1, 141.3, 35.1) | 170.6 (12.3, 40.9, 87.4, 29.9) |
| slow, 2.375 V (repeat) | 240.7 (16.8, 62.0, 129.1, 32.8) | 153.0 (16.5, 33.7, 78.0, 24.9) |
| slow, 2.625 V | 221.8 (17.4, 56.0, 121.2, 27.1) | 196.6 (13.6, 44.0, 107.2, 31.8) |
| fast, 2.625 V | 357.8 (17.8, 70.1, 244.2, 25.7) | 269.2 (11.9, 47.1, 181.8, 28.4) |
| fast, 2.375 V | 266.1 (14.1, 58.4, 165.1, 28.6) | 261.3 (15.5, 61.1, 161.0, 23.7) |
| fast, 2.625 V (repeat) | 320.3 (16.2, 62.0, 213.9, 28.2) | 356.8 (19.3, 66.6, 231.7, 39.2) |

The repeated runs show how far the CPU of one and the same run moves on a shared machine: 269.2
and 356.8 CPU s at fast and 2.625 V, with the same time points. The curve runs have the same
points as in the CI run within 0.1%, and the search runs 1534 against 1832.

## Result

Not met. The runs took 153 to 357 CPU s. The curve figures moved by less than their resolution
(drift margin by 0.9 mV at most, drift_bracket by 4.4 mV at tt and 2.625 V, where band 8 read
0.12% higher at 1.2 V), and no band or bracket changed. supply_pushing moved from 0.0201 to 0.0189
at tt and from 0.0493 to 0.0374 at fast and 2.625 V, because the curves' and push runs' tops follow
the search, so attempt 2 keeps the search's step.
