# preset_gain CPU, attempt 1: shorter ring settles

## Change

The target was 40 CPU s a run. Every ring run of the bench settles for 1.2 ns before
its 1.5 ns window, in place of 2 ns. Against 4 ns settles at slow and -40 C in band 4, the gain
from the 0.1 V step read 0.3% off, and 0.5% off with the old 2 ns settle.

## Runs

`signoff sim` of the preset_gain bench in a scratch folder, schematic, 21 December 2026.

| corner and temperature | CI run of 0e4a09a, cpu_s | new_preset_gain, cpu_s | gain_error_pct before and after |
|---|---|---|---|
| tt, -40 C | 93.9 | 68.4 | 2.988, 2.933 |
| tt, 125 C | 86.9 | 71.9 | 0.637, 0.851 |
| slow, -40 C | 108.6 | 68.7 | 3.967, 3.07 |
| slow, 125 C | 80.1 | 51.6 | 0.19, 0.176 |
| fast, -40 C | 79.8 | 59.3 | 3.382, 3.41 |
| fast, 125 C | 71.0 | 59.2 | 0.915, 1.179 |

Run side by side on the same machine at tt and -40 C, commit e3161f8 took 106.8 s and this branch
79.2 s.

## Result

Not met. A run holds the preset deck (7 to 10 s) and six to eight ring runs of about 7 s each: two
law bands, one or two bands to confirm, and the four runs that the gain figures need.
