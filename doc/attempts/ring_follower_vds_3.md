# ring_follower_vds, attempt 3: a wide PMOS with its bulk on its source

## Change

This attempt aims at about 0.5 V across the lv follower xmtf at the window's low end. It keeps the
circuit of attempt 1 (an hv PMOS source follower xmcf on vctrl drives the cascode gate vcg, a
10 kOhm rppd xrcf feeds it from vdd and xmcen opens it in standby) but lowers the PMOS
|vgs| from about 1.35 V to about 0.95 V. xmcf is six times wider than in attempt 1 and its bulk is
tied to its source:

| instance | device | connection | size |
|---|---|---|---|
| xmcf | sg13_hv_pmos | drain tcd, gate vctrl, source vcg, bulk vcg | w=24u l=0.45u ng=4 |
| xrcf | rppd | vdd to vcg, 10 kOhm | w=1u l=37u |
| xmcen | sg13_hv_nmos | tcd to vss, gate en_hv | w=2u l=0.45u ng=1 |
| xmtc | sg13_hv_nmos | gate vcg | unchanged |

A bulk on the source needs its own n-well for xmcf. The new branch draws up to 120 uA (fast,
125 C, 0.7 V) and at most 33 uA at 1.7 V.

## Runs

Operating points from the DC sweep of the follower block described in "ring_follower_vds,
attempt 1" (same deck, same corners, 21 December 2026, schematic). xmtf, in volts:

| corner | temp | vds 0.7 V | vds 1.2 V | vds 1.7 V | vgs 0.7 V | vgs 1.2 V | vgs 1.7 V |
|---|---|---|---|---|---|---|---|
| tt | -40 C | 0.530 | 0.436 | 0.295 | 0.418 | 0.521 | 0.607 |
| tt | 125 C | 0.439 | 0.342 | 0.215 | 0.359 | 0.483 | 0.594 |
| slow | -40 C | 0.532 | 0.428 | 0.231 | 0.452 | 0.557 | 0.646 |
| slow | 125 C | 0.435 | 0.330 | 0.180 | 0.389 | 0.516 | 0.633 |
| fast | -40 C | 0.530 | 0.443 | 0.325 | 0.386 | 0.487 | 0.571 |
| fast | 125 C | 0.446 | 0.356 | 0.242 | 0.330 | 0.453 | 0.561 |

Largest terminal voltages over 0.7 to 1.7 V, all corners and both temperature ends:

| device | model | vds | vgs | vgd | rating |
|---|---|---|---|---|---|
| xmcf | sg13_hv_pmos | 2.41 V | 0.98 V | 1.70 V | 3.3 V |
| xmcen | sg13_hv_nmos | 0.14 V | 2.62 V | 2.61 V | 3.3 V |
| xmtc | sg13_hv_nmos | 1.81 V | 1.08 V | 1.08 V | 3.3 V |
| xmtf | sg13_lv_nmos | 0.53 V | 0.65 V | 0.45 V | 1.2 V |
| xmten | sg13_hv_nmos | 0.13 V | 2.62 V | 2.60 V | 3.3 V |

From 0 V to vdd, xmtf held at most 0.62 V (vctrl at 0 V, fast, -40 C).

The osc deck's operating point converged for band codes 0, 4, 8 and 12 at every corner and
temperature end (see attempt 2 for that check).

osc bench runs, made as in attempt 1 (scratch copy of commit 7bd363f, one group at a time), against
the same reference runs:

| run | finished (UTC) | f_lo_ghz | f_hi_ghz | overlap_pct | gain_ratio_min | gain_ratio_max | tuning_min_pct | cpu_s |
|---|---|---|---|---|---|---|---|---|
| reference, fast, -40 C | 04:43 | 2.7616 | 7.5300 | 67.21 | 0.7555 | 1.2445 | 18.87 | 243.0 |
| attempt 3, fast, -40 C | 05:06 | 2.7699 | 7.5528 | 67.47 | 0.7403 | 1.2597 | 18.94 | 198.6 |
| reference, slow, 125 C | 04:44 | 1.7293 | 3.9762 | 51.14 | 0.6483 | 1.3517 | 10.37 | 100.2 |
| attempt 3, slow, 125 C | 05:08 | 1.7345 | 3.9839 | 51.19 | 0.6491 | 1.3509 | 10.37 | 112.7 |

| point | vctrl | frequency | gain |
|---|---|---|---|
| fast, -40 C | 0.7 V | +0.30 to +0.40 % | -1.6 to -0.7 % |
| fast, -40 C | 1.2 V | +0.35 to +0.44 % | +0.6 to +0.9 % |
| fast, -40 C | 1.7 V | +0.21 to +0.30 % | +1.4 to +2.1 % |
| slow, 125 C | 0.7 V | +0.19 to +0.26 % | -0.9 to +0.5 % |
| slow, 125 C | 1.2 V | +0.20 to +0.28 % | -0.4 to +0.3 % |
| slow, 125 C | 1.7 V | +0.20 to +0.31 % | 0.0 to +0.4 % |

## Result

Meets the rating with the widest margin of the three attempts, and the five osc rows are met at
both points, but it is not the one proposed. It moves the tuning law about twice as far as
attempts 1 and 2: vtune falls by up to 26 mV, the frequencies rise by up to 0.44%, and the
band_low margin at fast and -40 C shrinks from 38.4 to 30.1 MHz. At 1.7 V the cascode gate no
longer reaches vdd, so xmtf keeps only 0.18 V from drain to source at slow and 125 C (0.23 V
unchanged), which leaves the least saturation margin at the end where the loads need it. It also
draws the most current and needs a separate well. Attempt 1 is proposed instead.
