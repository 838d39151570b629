# icp_kvco_drift, attempt 1: a load resistance that falls with temperature

## Change

Each of the eight ring loads keeps 466 ohm at 27 C, but the rhigh section grows from 37 ohm (8%) to
186 ohm (40%) and the rppd section shrinks from 430 to 280 ohm. Only the ring schematic changed
(rhigh w=10u l=2.6u m=2 and rppd w=4u l=4.05u in every load). The rhigh section falls about 20%
from 27 to 125 C, so the whole load now falls 13% from -40 to 125 C where it was flat before.

The aim is the cold-to-hot shift of the lock point. A band that locks at 2.97 GHz cold needs a
stronger PMOS load hot, because the ring slows by about 8.6% at a fixed vctrl (slow corner, 1.2 V).
At slow the lock point moves from 1.36 to 0.76 V, and the gain there is lower for two reasons. At
the same vctrl the hot gain is about 0.48 of the cold one, mostly through the hv PMOS mobility, and
at the lower vctrl the tuning law has about two thirds of the gain (0.56 against 0.83 GHz/V on the
cold curve). The second part also differs most between corners, which a pump temperature law alone cannot follow: the
corner spread of the gain ratio was 1.66 (0.320 at slow, 0.531 at fast) against the 1.56 that the
row's window allows. A load that falls hot lets the ring keep its frequency with the same PMOS
drive, so the hot lock point moves back up towards the cold one.

## Runs

Drift bench (`signoff sim ... drift --corner C -j 1`), ring, outbuf, bias and pump as schematic
transistors, on a scratch copy of commit a94e382 outside the repository, 21 December 2026. In that
copy the bench ran its two temperature ends one after the other instead of side by side, to keep to
one ngspice process. The reference runs are the same copy without the change.

| corner | run | bands chosen cold / hot | lock vctrl cold / hot (band chosen cold) | Icp hot / cold | gain ratio hot / cold | icp_kvco_ratio | margin_mv | cpu_s |
|---|---|---|---|---|---|---|---|---|
| slow | reference, 02:04 UTC | 6 / 6 | 1.355 / 0.755 V | 2.154 | 0.320 | 0.6905 | 53.7 | 159.9 |
| tt | reference, 02:09 UTC | 10 / 10 | 1.321 / 0.901 V | 2.188 | 0.454 | 0.9933 | 200.7 | 137.7 |
| fast | reference, 02:07 UTC | 15 / 15 | 1.420 / 1.049 V | 2.220 | 0.531 | 1.1780 | 249.0 | 163.9 |
| slow | attempt 1, 02:14 UTC | 5 / 6 | 1.276 / 1.401 V | 2.154 | 0.505 (band 5), 0.449 (band 6) | 1.0878 | 263.9 | 208.5 |
| tt | attempt 1, 02:20 UTC | 9 / 11 | 1.346 / 1.588 V | 2.188 | 0.581 (band 9) | no figure | no figure | |
| fast | attempt 1, 02:17 UTC | 15 / 15 | 1.420 / 1.647 V | 2.220 | 0.621 | 1.3778 | 13.7 | 178.7 |

The gain ratios and lock points were computed from the tuning curves that each run printed (the
bench's parabola through 0.7, 1.2 and 1.7 V). At tt the bench stopped with "band 11 chosen at 125 C
has no curve at -40 C": the band law placed the hot end's band at 10, so the cold sweep covered bands
9 and 10 only. The band 9 gain ratio in the table was computed from that run's own curves and gives 1.27 with the
pump's 2.188, and no figure exists for band 11. The row therefore counts as not measured at tt.

## Result

Not met. The change did what it was meant to do at slow (0.69 to 1.09, and the drift margin grew
from 54 to 264 mV), and it narrowed the corner spread of the gain ratio from 1.66 to 1.38. It
overshoots, however: the hot lock point now sits above the cold one at fast, at tt and for band 5 at slow, so with the
unchanged pump (Icp rising 2.15 to 2.22 times) the ratio is 1.38 at fast and about 1.27 at tt. The
fast drift margin also fell to 14 mV, because band 15 hot now locks at 1.65 V. A larger rhigh share
would narrow the spread further but push that margin below zero, so the pump's temperature law must
come down instead (attempt 2).
