# retime_margin, attempt 1: the slow corner with the redesigned ring and vbn from the bias block

## Change

No change was made for this row. The div bench feeds vbn from the bias block at the corner (its
start-up run with the chip's tails as load gives 0.945 V at slow), and the redesigned ring (tuning
drive referred to vdd, collector drops in its tails) was merged. The band search of the div bench
still measures the ring with an ideal 200 uA tail reference, so its vctrl is found for a different
tail current than the run uses.

## Runs

| run | ring | band, vctrl | ring frequency | count_errors | retime_margin | narrowest mux pulse | CPU s |
|---|---|---|---|---|---|---|---|
| div bench, slow, before the ring merge | first-cut ring | 5, 1.1396 V | 2.982 GHz | 0 | 57.4 ps | 4.4 ps | 828 |
| div bench, slow, after the ring merge | redesigned ring | 2, 1.1425 V | 3.062 GHz | 0 | 23.6 ps (phase 7) | 18.4 ps | 788 |
| div deck alone, slow, after the merge, vctrl raised by hand | redesigned ring | 2, 1.235 V | 3.024 GHz | 0 | 55.6 ps (phase 0) | 15.4 ps | 726 |

All three are schematic runs of the div deck with vbn at 0.945 V.

## Outcome

The row fails at slow by 1.4 ps in the bench, where the ring runs 3.1% above 2.97 GHz. There a
multiplexer runt during a select change falls 23.6 ps from a rising terminal count of phase 7; the
other seven phases keep 54.6 to 147.7 ps. With the ring 1.8% above the target the same deck gives
55.6 ps and phase 7 keeps 144.9 ps, so the miss follows from the band search's vctrl, not from the
prescaler. The band search must use the same tail bias as the run.

## Later

Every band search now takes vbn from the bias block at the corner. In the CI run of commit e7a6d78
(21 December 2026, 12:03 UTC) the div bench at slow picked band 3 at 1.2111 V, ran the ring at
2.9517 GHz and read 58.0 ps, so the row is met there.
