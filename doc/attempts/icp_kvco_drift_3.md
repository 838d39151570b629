# icp_kvco_drift, attempt 3: a fixed bank offset for band_low

## Change

Attempt 2 with a fixed capacitor of 10.8 fF (cap_cmim w=l=2.602u, two bank units) from every ring
node to vss. It slows band 15 by about 8% at fast and 125 C, where the rhigh share of the loads
had pushed the lowest band above 2.8 GHz. The loads (186 ohm rhigh and 280 ohm rppd) and the pump
mix (12% T^2.5, 88% PTAT) are those of attempt 2. The change is the ring and pump schematics only.

## Runs

Schematic runs on the scratch copy of commit a94e382 with all three changes, 21 December 2026. The
drift bench ran its temperature ends one after the other, and the osc and model benches ran one
ngspice process at a time, as in the earlier attempts.

| corner | run | bands chosen cold / hot | icp_kvco_ratio | margin_mv | band 15 at 125 C and 1.7 V | cpu_s |
|---|---|---|---|---|---|---|
| fast | drift bench, 02:44 UTC | 13 / 15 | 1.1304 (band 13), 1.1163 (band 15) | 114.8 | 2.694 GHz | 188.9 |
| tt | drift bench, 02:48 UTC | 7 / 8 | 1.0602 (band 7), 1.0032 (band 8) | 191.5 | | 199.1 |
| slow | drift bench, 02:47 UTC | | no figure | no figure | | |
| slow | bench deck and evaluation, band sets set by hand, 02:58 UTC | 2 / 3 | 0.8043 (band 3), 0.8783 (band 2) | 212.7 | | 168.4 |

At slow the bench stopped in its search: "search_-40: 1 rising crossings between 6.5e-09 and 7.5e-09
s, 2 needed". Its law band 10 now runs at about 1.9 GHz at -40 C and vpreset, and the search's 1 ns
window then holds a single rising edge. The slow row in the table was therefore made with the
bench's own deck, run function, tuning-curve fit and ratio, with bands 1 to 3 swept at -40 C and 2 to
4 at 125 C. The chosen bands (2 cold, 3 hot) lie inside those sets, and their neighbours are further
from 2.9625 GHz.

Osc bench, one temperature a run (`--at temp=T`):

| corner and temperature | run | band_low | band_high | band_overlap | gain flatness | least tuning | cpu_s |
|---|---|---|---|---|---|---|---|
| slow, 125 C | 03:02 UTC | 1.635 GHz | 3.486 GHz (CI run 3.976) | 56.3% | 0.651 to 1.349 | 10.6% | 181.3 |
| fast, -40 C | 03:07 UTC | 2.541 GHz (CI run 2.762) | 6.405 GHz | 71.5% | 0.751 to 1.249 | 19.8% | 206.2 |
| fast, 125 C | 03:11 UTC | 2.700 GHz (CI run 2.647) | 5.599 GHz | 60.1% | 0.821 to 1.179 | 10.9% | 231.7 |

Model bench (bw and pm at the corner, and the code set at one temperature end and run at the
other):

| figure | slow, 03:05 UTC | tt, 03:15 UTC | fast, 03:17 UTC | CI run, slow / tt / fast |
|---|---|---|---|---|
| band, pump code | 3, code 3 | 8, code 2 | 15, code 0 | |
| Kvco at the lock point | -0.291 GHz/V at 0.988 V | -0.572 GHz/V at 1.150 V | -0.697 GHz/V at 1.154 V | |
| bw | 1.717 MHz | 2.093 MHz | 1.465 MHz | 2.18 / 1.98 / 1.70 MHz |
| pm | 54.5 deg | 53.9 deg | 54.9 deg | 51.0 / 54.5 / 55.4 deg |
| code set at -40 C, run at 125 C | 1.144 MHz, 56.4 deg | no figure | 1.661 MHz, 55.4 deg | |
| code set at 125 C, run at -40 C | 2.297 MHz, 50.5 deg | no figure | 2.209 MHz, 54.5 deg | |
| both swaps, bw range and least pm | 1.14 to 2.30 MHz, 50.5 deg | no figure | 1.66 to 2.21 MHz, 54.5 deg | 1.46 to 2.55 MHz, 48.4 deg / 1.46 to 2.53 MHz, 51.4 deg / 2.03 to 2.56 MHz, 53.2 deg |
| cpu_s | 118.5 | | 184.6 | |

At tt the bench stopped in the swap step: the ring run of band 8 at 125 C and 0.7372 V found no
operating point ("Transient op failed, timestep too small", trouble at the bias follower of the ring
deck). The same deck with the unchanged ring and pump converges (one scratch run of that deck, 03:28
UTC), so the failure comes with this change. The bw and pm at tt in the table were printed before
the swap step.

## Result

Not met cleanly. By the drift bench the row holds at fast (1.13) and tt (1.06) with margins of
114.8 and 191.5 mV, and band_low at fast and 125 C is back below 2.8 GHz. At slow the bench cannot
run, and the hand-set sweep gives 0.804, which is inside the row by 0.5% only. The added capacitance
moved the slow bands down by three codes, and the hot lock point of the band chosen hot to a lower
vctrl, which cost about 4% against attempt 2.

The loop itself moved as well. The bandwidth at tt is 2.093 MHz, 0.3% inside the 2.1 MHz limit of
bw_typ (1.98 MHz in the CI run), and at fast it fell from 1.70 to 1.465 MHz, because band 15 now
locks at 1.15 V, where the gain is lower.

The swap case improves on one side and fails on the other. With the code set at 125 C and run at
-40 C the margin is now 50.5 deg (48.4 before). With the code set at -40 C and run at 125 C the
bandwidth is 1.14 MHz, below 1.4 MHz. Two effects add up there. The flatter pump law gives about 8%
less current at 125 C, so even code 3 reaches only 1.72 MHz at slow. The model bench's own ring runs
also put the hot lock point of band 3 at 0.988 V, where the drift bench's curves give 1.089 V, and the
gain at slow and 125 C rises steeply with vctrl, so the same band shows Icp |Kvco| of about 0.70 hot
over cold in the model bench against 0.80 in the drift bench.

The three attempts show that the corner spread of the lock-point shift can be removed in the loads,
and that the spread that remains (gain hot over cold at the lock points, 0.430 at slow to 0.593 at
fast) leaves Icp a window of only 1.86 to 2.11 for its rise from -40 to 125 C. The pump law of
this attempt (1.87 at slow) sits at the bottom of that window. Raising it to about 1.96 (an isq share
near 17%) is expected to centre the row and to restore some of the hot pump current, but that is
a prediction and was not run. The g2_swap case at slow also needs the code pick to allow for the
temperature, since at -40 C the sequencer picked code 0 from the code currents at 27 C and the gain at
vpreset (-0.864 GHz/V against -0.779 GHz/V at the lock point).
