# drift_bracket, attempt 3: a vtune trim resistor (commit dfc479a)

## Change

Attempt 2 with a 68 kOhm rppd from vtune to vss, whose current follows vdd and offsets the bank
switches' pull on the ring, and the sink's emitter resistor at rhigh w=12u l=2.3u and rppd w=6u
l=3.4u.

## Runs

Drift bench as in attempt 1, schematic, 21 December 2026.

| corner, supply | drift margin_mv | bands cold / hot | worst bracketing band, margin |
|---|---|---|---|
| slow, 2.375 V | 36.1 | 4 / 4 | 36 mV (band 4 chosen at -40 C, run at 125 C); band 3 picked hot, run cold, about 120 mV |
| slow, 2.625 V | 70.8 | 4 / 4 | 71 mV; band 3 picked hot, run cold, about 110 mV |
| tt, 2.5 V | 390.9 | 7 / 7 | band 8 has no curve at -40 C |
| tt, 2.625 V | no figure | | the bias operating point at 125 C failed |
| fast, 2.375 V | 267.8 | 11 / 13 | band 10 has no curve at 125 C |
| fast, 2.625 V | 259.3 | 11 / 13 | band 10 has no curve at 125 C |

## Result

Met at slow at both supplies, by 36 mV at 2.375 V. At tt and fast the bench's curves do not cover
every bracketing band, and tt at 2.625 V and 125 C found no operating point in all three attempts,
while small changes of vbn or of the collector drops made the same deck converge.
