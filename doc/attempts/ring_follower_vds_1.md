# ring_follower_vds, attempt 1: a cascode gate that follows vctrl

## Change

In the ring's tuning gate follower the hv cascode xmtc had its gate at vdd, so its source (the lv
follower's drain) sat about one hv vgs below vdd whatever vctrl did. At the window's low end the lv
follower xmtf then held 1.37 V from drain to source at fast and -40 C, above the lv device's 1.2 V
rating, and 1.20 to 1.24 V at tt. The cascode gate now comes from an hv PMOS source follower on
vctrl, so the cascode and the lv drain move with vctrl and the lv device keeps a roughly constant
drain-source voltage.

Only the ring schematic changed. Three devices were added to the follower block, and xmtc's gate
moved from vdd to the new node vcg:

| instance | device | connection | size |
|---|---|---|---|
| xmcf | sg13_hv_pmos | drain tcd, gate vctrl, source vcg, bulk vdd | w=4u l=0.45u ng=1 |
| xrcf | rppd | vdd to vcg, 10 kOhm | w=1u l=37u |
| xmcen | sg13_hv_nmos | tcd to vss, gate en_hv | w=2u l=0.45u ng=1 |
| xmtc | sg13_hv_nmos | gate vcg (was vdd) | unchanged |

The PMOS bulk stays at vdd, and the body effect raises its |vgs| to about 1.35 V at 0.7 V, so vcg
sits near vctrl + 1.35 V. Towards 1.7 V the PMOS runs out of headroom and xrcf pulls vcg close to
vdd, where the cascode sits as before, so the top of the window keeps the old follower's operating
point. The switch xmcen opens in standby like xmten, which leaves no static path and lets vcg rise
to vdd. The new branch adds at most 62 uA (fast, -40 C, 0.7 V) and at most 13 uA at 1.7 V.

## Runs

Operating points come from a DC sweep of vctrl (0.6 to 1.8 V, 50 mV steps) of the follower block
alone, with the corner's MOS and resistor libraries, vdd at the corner's supply and en_hv at vdd,
one ngspice process, 21 December 2026. They are schematic figures. The unchanged follower gave:

| corner | temp | vds 0.7 V | vds 1.2 V | vds 1.7 V | vgs 0.7 V | vgs 1.2 V | vgs 1.7 V |
|---|---|---|---|---|---|---|---|
| tt | -40 C | 1.236 | 0.798 | 0.361 | 0.403 | 0.510 | 0.604 |
| tt | 125 C | 1.203 | 0.778 | 0.353 | 0.335 | 0.465 | 0.579 |
| slow | -40 C | 1.107 | 0.670 | 0.236 | 0.439 | 0.549 | 0.646 |
| slow | 125 C | 1.075 | 0.653 | 0.233 | 0.369 | 0.501 | 0.621 |
| fast | -40 C | 1.369 | 0.929 | 0.489 | 0.368 | 0.473 | 0.564 |
| fast | 125 C | 1.335 | 0.909 | 0.480 | 0.305 | 0.431 | 0.543 |

With the change, xmtf (volts):

| corner | temp | vds 0.7 V | vds 1.2 V | vds 1.7 V | vgs 0.7 V | vgs 1.2 V | vgs 1.7 V |
|---|---|---|---|---|---|---|---|
| tt | -40 C | 0.862 | 0.626 | 0.340 | 0.410 | 0.515 | 0.605 |
| tt | 125 C | 0.821 | 0.581 | 0.303 | 0.345 | 0.472 | 0.583 |
| slow | -40 C | 0.811 | 0.563 | 0.235 | 0.445 | 0.552 | 0.646 |
| slow | 125 C | 0.764 | 0.515 | 0.218 | 0.378 | 0.507 | 0.624 |
| fast | -40 C | 0.913 | 0.686 | 0.423 | 0.377 | 0.479 | 0.567 |
| fast | 125 C | 0.880 | 0.648 | 0.383 | 0.316 | 0.440 | 0.548 |

Largest terminal voltages of every follower device over 0.7 to 1.7 V, all corners and both
temperature ends:

| device | model | vds | vgs | vgd | rating |
|---|---|---|---|---|---|
| xmcf | sg13_hv_pmos | 2.54 V | 1.38 V | 1.70 V | 3.3 V |
| xmcen | sg13_hv_nmos | 0.07 V | 2.62 V | 2.62 V | 3.3 V |
| xmtc | sg13_hv_nmos | 1.39 V | 1.08 V | 0.55 V | 3.3 V |
| xmtf | sg13_lv_nmos | 0.91 V | 0.65 V | 0.56 V | 1.2 V |
| xmten | sg13_hv_nmos | 0.13 V | 2.62 V | 2.60 V | 3.3 V |

A wider sweep from 0 V to vdd at fast -40 C, slow 125 C and tt 27 C found at most 1.19 V across
xmtf (vctrl at 0 V, fast, -40 C), against 1.96 V for the unchanged follower. The lv gate still
sees vctrl against a grounded bulk, as before.

The tuning law was checked with the osc bench (`signoff sim ... osc --corner C --at temp=T`,
schematic of ring and outbuf) on a scratch copy of commit 7bd363f. The reference is
the same bench on an unchanged copy. In both copies the bench ran one group at a time instead of
two side by side, to keep to one ngspice process, which changes only the order of the runs.

| run | finished (UTC) | f_lo_ghz | f_hi_ghz | overlap_pct | gain_ratio_min | gain_ratio_max | tuning_min_pct | cpu_s |
|---|---|---|---|---|---|---|---|---|
| reference, fast, -40 C | 04:43 | 2.7616 | 7.5300 | 67.21 | 0.7555 | 1.2445 | 18.87 | 243.0 |
| attempt 1, fast, -40 C | 04:50 | 2.7655 | 7.5410 | 67.38 | 0.7478 | 1.2522 | 18.92 | 249.3 |
| reference, slow, 125 C | 04:44 | 1.7293 | 3.9762 | 51.14 | 0.6483 | 1.3517 | 10.37 | 100.2 |
| attempt 1, slow, 125 C | 04:52 | 1.7304 | 3.9795 | 51.34 | 0.6449 | 1.3551 | 10.41 | 120.6 |
| reference, tt, -40 C | 05:15 | 2.1281 | 6.1146 | 67.11 | 0.7097 | 1.2903 | 19.48 | 214.6 |
| attempt 1, tt, -40 C | 05:34 | 2.1298 | 6.1218 | 67.25 | 0.7035 | 1.2965 | 19.55 | 242.2 |
| reference, tt, 125 C | 05:21 | 2.1274 | 4.9045 | 55.55 | 0.7546 | 1.2454 | 11.23 | 142.4 |
| attempt 1, tt, 125 C | 05:30 | 2.1293 | 4.9102 | 55.77 | 0.7497 | 1.2503 | 11.28 | 154.3 |
| reference, slow, -40 C | 05:24 | 1.6797 | 5.0218 | 65.43 | 0.6878 | 1.3122 | 19.72 | 180.6 |
| attempt 1, slow, -40 C | 05:37 | 1.6794 | 5.0262 | 65.59 | 0.6830 | 1.3170 | 19.80 | 180.5 |
| reference, fast, 125 C | 05:40 | 2.6475 | 6.0531 | 58.97 | 0.8221 | 1.1779 | 11.90 | 145.0 |
| attempt 1, fast, 125 C | 05:43 | 2.6511 | 6.0617 | 59.19 | 0.8184 | 1.1816 | 11.95 | 178.6 |

Shift of every band's frequency and gain against the reference at the same point, over the 16
bands:

| point | vctrl | frequency | gain |
|---|---|---|---|
| fast, -40 C | 0.7 V | +0.15 to +0.19 % | -0.9 to 0.0 % |
| fast, -40 C | 1.2 V | +0.15 to +0.21 % | +0.3 to +0.6 % |
| fast, -40 C | 1.7 V | +0.07 to +0.14 % | +0.7 to +1.3 % |
| slow, 125 C | 0.7 V | +0.07 to +0.11 % | -1.1 to 0.0 % |
| slow, 125 C | 1.2 V | +0.08 to +0.11 % | 0.0 to +0.6 % |
| slow, 125 C | 1.7 V | +0.04 to +0.07 % | +0.6 to +0.9 % |
| tt, -40 C | 0.7 V | +0.12 to +0.16 % | -1.0 to +0.2 % |
| tt, -40 C | 1.2 V | +0.12 to +0.17 % | +0.4 to +0.6 % |
| tt, -40 C | 1.7 V | +0.02 to +0.08 % | +0.8 to +1.3 % |
| tt, 125 C | 0.7 V | +0.12 to +0.18 % | -0.3 to +0.4 % |
| tt, 125 C | 1.2 V | +0.11 to +0.15 % | +0.3 to +0.8 % |
| tt, 125 C | 1.7 V | +0.06 to +0.10 % | +0.7 to +1.0 % |
| slow, -40 C | 0.7 V | +0.08 to +0.13 % | -0.8 to +0.2 % |
| slow, -40 C | 1.2 V | +0.07 to +0.13 % | +0.3 to +0.6 % |
| slow, -40 C | 1.7 V | -0.02 to +0.03 % | +0.6 to +1.2 % |
| fast, 125 C | 0.7 V | +0.14 to +0.21 % | -0.4 to +0.5 % |
| fast, 125 C | 1.2 V | +0.14 to +0.19 % | +0.4 to +0.6 % |
| fast, 125 C | 1.7 V | +0.09 to +0.14 % | +0.6 to +1.1 % |

The osc deck's operating point was also tried alone for band codes 0, 4, 8 and 12 at every corner
and temperature end (see attempt 2). It converged in every case, in dynamic gmin stepping like the
unchanged ring.

## Result

Works, and this is the change proposed for the ring. The lv follower stays at or below 0.91 V
drain to source across the window at every corner and temperature end, and every other follower
device is inside its rating. The osc rows band_low, band_high, band_overlap, gain_flatness_low and
gain_flatness_high are met at all six points. The frequencies rose by at most 0.21% because the
smaller drain-source voltage lowers vtune by up to 11 mV (less drain-induced barrier lowering in
xmtf), and no gain moved by more than 1.3%. The band_low margin at fast and -40 C shrank from 38.4
to 34.5 MHz. Only the osc bench was run. The drift, pump and loop benches, which also carry the
ring, were not run with the change, and the pump bench's own copy of the follower (its load on
vctrl) still has the cascode gate at vdd.

The wider sweep leaves only 10 mV below the rating when vctrl sits at 0 V at fast and -40 C.
Whether vctrl falls that far outside the window during acquisition was not checked. Attempt 2 widened the PMOS to lower that figure, but the
osc deck then found no operating point at tt and 125 C. Attempt 3 lowered it further at the cost
of a larger shift in the tuning law.
