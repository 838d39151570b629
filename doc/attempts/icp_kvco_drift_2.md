# icp_kvco_drift, attempt 2: the falling load with a flatter pump law

## Change

The ring keeps the load of attempt 1 (186 ohm rhigh and 280 ohm rppd, 466 ohm at 27 C). In the
pump, the share of the reference taken from the translinear loop (T^2.5) falls from 30% to 12% and
the PTAT share rises from 70% to 88%, with the total width of each mirror pair unchanged
(xpr0/xpr0s 16.14u/2.2u, xpr1/xpr1s 2.97u/0.4u, xpr2/xpr2s 6.39u/0.87u). The code currents at tt
and 27 C stay at 92, 110, 129 and 147 uA, so the loop's code grid is unchanged at typical.

With the lock-point shift removed, the gain ratio of attempt 1 spans 0.449 to 0.621 over the
corners, and Icp must rise between 1.78 and 2.01 times from -40 to 125 C to hold the row at all of
them. The new mix rises 1.87 times at slow, 1.89 at tt and 1.91 at fast (operating points of bias and
pump alone, code 1, vcp at 1.2 V).

## Runs

Drift bench as in attempt 1, on the same scratch copy of commit a94e382 with both changes, 21
December 2026. Schematic.

| corner | run | bands chosen cold / hot | Icp hot / cold | icp_kvco_ratio | margin_mv | cpu_s |
|---|---|---|---|---|---|---|
| slow | 02:33 UTC | 5 / 6 | 139.03 / 74.37 uA | 0.8397 (band 6), 0.9442 (band 5) | 263.9 | 173.6 |
| fast | 02:35 UTC | 15 / 15 | 174.31 / 91.52 uA | 1.1822 | 13.7 | 133.4 |
| tt | 02:38 UTC | 9 / 11 | 155.12 / 82.18 uA | 1.0970 (band 9), 1.0589 (band 11) | about 76 | |

At tt the bench stopped again on "band 11 chosen at 125 C has no curve at -40 C". Its search at
vpreset, which runs at 25 time steps a cycle, put band 10 at 3.007 GHz at 125 C, while the tuning
curve of the same band gives 3.096 GHz at that vpreset, so the band law placed the hot end's band one
too low. The tt figures in the table were computed with the bench's own functions from the run's
curves and one extra run of the bench's deck at -40 C for band 11 (3.1347, 2.8064 and 2.3846 GHz at
0.7, 1.2 and 1.7 V, 32 CPU s). The tt margin is taken against the 125 C comparator thresholds.

## Result

The ratio is inside 0.8 to 1.25 at all three corners (0.84, 1.10 and 1.18), with about 5% to spare
at slow and at fast. The change is still not usable, for two reasons.

- The lowest band at fast and 125 C now reaches 2.941 GHz at 1.7 V in this run (band 15), against
  2.636 GHz before and the band_low limit of 2.8 GHz. rhigh spreads 25% between the corners where
  rppd spreads 10%, so at fast the larger rhigh share leaves the load 4% lower at 27 C and 11% lower
  at 125 C than the present load.
- The bench gives no figure at tt, because its band-set step misses the band that the curves choose.
  That is a limit of the bench, but a row the bench cannot measure is not met.

Attempt 3 slows every band to bring band_low back.
