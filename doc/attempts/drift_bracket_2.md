# drift_bracket, attempt 2: a larger rhigh share in the sink

## Change

The sink's emitter resistor went from half to about 62% rhigh (rhigh w=12u l=2.25u, rppd w=6u
l=3.3u), so the sink current rises more when hot and the low bands slow less. Not committed.

## Runs

Drift bench as in attempt 1; a scratch bracket deck (ring with its loads, vbn and vpreset from the
bias operating point, 5.5 ns runs) for the fast corner.

| corner, supply | drift margin_mv | bands cold / hot | worst bracketing band, margin |
|---|---|---|---|
| slow, 2.375 V | 366.1 | 3 / 4 | 73 mV (scratch deck) |
| slow, 2.625 V | 363.6 | 3 / 4 | not computed |
| tt, 2.5 V | 298.8 | 6 / 7 | not computed |
| tt, 2.375 V | 282.7 | 6 / 7 | not computed |
| tt, 2.625 V | no figure | | the curves run at 125 C found no operating point |
| fast, 2.375 V | 251.1 | 11 / 13 | not computed |
| fast, 2.625 V | no figure | | the bench stopped: band 11 chosen at -40 C has no curve at 125 C; 231 mV (scratch deck) |

## Result

Met where measured, but the supply pushing at tt and -40 C stayed at 0.13 of the gain (scratch deck,
14 ns runs at 2 ps steps), and tt at 2.625 V gave no figure.
