# ring_follower_vds, attempt 2: the follower of attempt 1 with a wider PMOS

## Change

Attempt 1 drives the hv cascode's gate (vcg) from an hv PMOS source follower on vctrl, so the lv
follower xmtf keeps at most 0.91 V from drain to source across the window. Its PMOS, however,
left xmtf at 1.19 V when vctrl sits at 0 V at fast and -40 C. This attempt doubles the PMOS width
to lower its |vgs|, which lowers vcg by about 0.1 V at the window's low end. Everything else is
as in attempt 1, and only the ring schematic changed:

| instance | device | connection | size |
|---|---|---|---|
| xmcf | sg13_hv_pmos | drain tcd, gate vctrl, source vcg, bulk vdd | w=8u l=0.45u ng=2 |
| xrcf | rppd | vdd to vcg, 10 kOhm | w=1u l=37u |
| xmcen | sg13_hv_nmos | tcd to vss, gate en_hv | w=2u l=0.45u ng=1 |
| xmtc | sg13_hv_nmos | gate vcg (was vdd) | unchanged |

Near 1.7 V the PMOS runs out of headroom and xrcf holds vcg close to vdd, so the top of the
window keeps the old follower's operating point. xmcen opens in standby with xmten, which leaves
no static path. The new branch draws at most 74 uA (fast, 125 C, 0.7 V) and at most 18 uA at 1.7 V.
The PMOS gate adds 3.6 um2 of hv gate area to vctrl, next to the 4 um2 of xmtf.

## Runs

Operating points from the DC sweep of the follower block described in "ring_follower_vds,
attempt 1" (same deck, same corners, 21 December 2026, schematic). xmtf, in volts:

| corner | temp | vds 0.7 V | vds 1.2 V | vds 1.7 V | vgs 0.7 V | vgs 1.2 V | vgs 1.7 V |
|---|---|---|---|---|---|---|---|
| tt | -40 C | 0.789 | 0.582 | 0.328 | 0.412 | 0.516 | 0.606 |
| tt | 125 C | 0.736 | 0.526 | 0.281 | 0.348 | 0.474 | 0.585 |
| slow | -40 C | 0.750 | 0.531 | 0.234 | 0.446 | 0.553 | 0.646 |
| slow | 125 C | 0.692 | 0.472 | 0.208 | 0.380 | 0.509 | 0.626 |
| fast | -40 C | 0.829 | 0.630 | 0.398 | 0.379 | 0.481 | 0.568 |
| fast | 125 C | 0.783 | 0.580 | 0.348 | 0.318 | 0.443 | 0.550 |

Largest terminal voltages over 0.7 to 1.7 V, all corners and both temperature ends:

| device | model | vds | vgs | vgd | rating |
|---|---|---|---|---|---|
| xmcf | sg13_hv_pmos | 2.51 V | 1.28 V | 1.70 V | 3.3 V |
| xmcen | sg13_hv_nmos | 0.08 V | 2.62 V | 2.62 V | 3.3 V |
| xmtc | sg13_hv_nmos | 1.47 V | 1.08 V | 0.67 V | 3.3 V |
| xmtf | sg13_lv_nmos | 0.83 V | 0.65 V | 0.46 V | 1.2 V |
| xmten | sg13_hv_nmos | 0.13 V | 2.62 V | 2.60 V | 3.3 V |

From 0 V to vdd (fast -40 C, slow 125 C and tt 27 C), xmtf held at most 1.07 V (vctrl at 0 V,
fast, -40 C). The lv gate still sees vctrl against a grounded bulk, as before.

osc bench runs, made as in attempt 1 (scratch copy of commit 7bd363f, one group at a time), each
against a reference run of the unchanged copy at the same point:

| run | finished (UTC) | f_lo_ghz | f_hi_ghz | overlap_pct | gain_ratio_min | gain_ratio_max | tuning_min_pct | cpu_s |
|---|---|---|---|---|---|---|---|---|
| reference, fast, -40 C | 04:43 | 2.7616 | 7.5300 | 67.21 | 0.7555 | 1.2445 | 18.87 | 243.0 |
| attempt 2, fast, -40 C | 05:01 | 2.7661 | 7.5432 | 67.35 | 0.7466 | 1.2534 | 18.92 | 263.0 |
| reference, slow, 125 C | 04:44 | 1.7293 | 3.9762 | 51.14 | 0.6483 | 1.3517 | 10.37 | 100.2 |
| attempt 2, slow, 125 C | 05:02 | 1.7314 | 3.9804 | 51.31 | 0.6454 | 1.3546 | 10.40 | 96.5 |
| reference, tt, -40 C | 05:15 | 2.1281 | 6.1146 | 67.11 | 0.7097 | 1.2903 | 19.48 | 214.6 |
| attempt 2, tt, -40 C | 05:19 | 2.1302 | 6.1235 | 67.26 | 0.7018 | 1.2982 | 19.56 | 217.9 |
| reference, tt, 125 C | 05:21 | 2.1274 | 4.9045 | 55.55 | 0.7546 | 1.2454 | 11.23 | 142.4 |
| attempt 2, tt, 125 C | 05:21 | no figure | | | | | | |

| point | vctrl | frequency | gain |
|---|---|---|---|
| fast, -40 C | 0.7 V | +0.18 to +0.23 % | -1.1 to -0.4 % |
| fast, -40 C | 1.2 V | +0.19 to +0.25 % | +0.4 to +0.6 % |
| fast, -40 C | 1.7 V | +0.11 to +0.16 % | +0.9 to +1.4 % |
| slow, 125 C | 0.7 V | +0.10 to +0.14 % | -1.6 to 0.0 % |
| slow, 125 C | 1.2 V | +0.10 to +0.14 % | 0.0 to +0.6 % |
| slow, 125 C | 1.7 V | +0.07 to +0.12 % | +0.5 to +0.8 % |
| tt, -40 C | 0.7 V | +0.15 to +0.21 % | -1.2 to -0.2 % |
| tt, -40 C | 1.2 V | +0.15 to +0.21 % | +0.5 to +0.7 % |
| tt, -40 C | 1.7 V | +0.04 to +0.10 % | +1.0 to +1.7 % |

At tt and 125 C the bench stopped at its first pilot run (band 0): the operating point failed in
dynamic gmin stepping, true gmin stepping, source stepping and the transient start ("Transient op
failed, timestep too small", trouble at the bias HBT xqbias). The bench deck's operating point was
then tried alone, for band codes 0, 4, 8 and 12 at all three corners and both temperature ends,
with the unchanged ring and with attempts 1, 2 and 3. Only attempt 2 failed, at tt and 125 C for
codes 0 and 4. Every other case, the unchanged ring included, converges only in dynamic gmin
stepping, so the operating point of this deck is marginal and a small change to the ring can tip
it.

## Result

Not met. The follower itself works: the lv device stays at or below 0.83 V drain to source across
the window and 1.07 V over the whole supply range, and where the osc bench ran (fast -40 C, slow
125 C, tt -40 C) its five rows are met, with frequencies up by at most 0.25% and gains moved by at
most 1.7%. The osc bench, however, finds no operating point at tt and 125 C, so the rows there have
no figure. Attempt 1, whose operating points converge at every corner, is proposed instead.
