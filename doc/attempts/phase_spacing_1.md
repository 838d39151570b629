# phase_spacing, attempt 1: the phase bench at every corner, band 7 at vpreset

## Change

No change was made to the design. The phase bench (`tb/phase.py`, `tb/phase.sp`) runs the ring
with its loads in band 7, with vctrl at vpreset and the tails on vbn, both from the bias block's
operating point at the corner. It measures the rising zero crossings of ph0-ph4, ph1-ph5, ph2-ph6
and ph3-ph7 and of their complements as eight events a period, from 1.0 ns after the start kick to
2.5 ns. Each of the eight spacings is averaged over the whole cycles of that window, and the figure
is the largest difference between such a mean spacing and a mean period's eighth.

## Runs

`signoff sim CONFIG phase --corner C -j 3`, 21 December 2026, 20 mismatch samples from signoff's
own seeds. The nominal figure is the same bench with `--samples 0`. The ring configuration
simulates the extracted ring (capacitance only) with its loads from their schematics, the
gimbalclock configuration the schematic of the ring, outbuf and bias. The CPU is the sum of the
cpu_s that the 20 samples printed.

| configuration | corner | band | ring frequency | nominal figure | 3-sigma figure | CPU s, 20 samples |
|---|---|---|---|---|---|---|
| gimbalclock (schematic) | tt | 7 | 3.010 GHz | 0.136 ps | 2.654 ps | 118 |
| gimbalclock (schematic) | slow | 7 | 2.555 GHz | 0.216 ps | 4.019 ps | 107 |
| gimbalclock (schematic) | fast | 7 | 3.468 GHz | 0.146 ps | 2.068 ps | 124 |
| gimbalclock (schematic) | slow | 4 | 2.82 to 2.96 GHz | | 3.585 ps | 113 |
| ring (extracted) | tt | 7 | 2.451 GHz | 0.878 ps | 2.951 ps | 297, of which 74 in one sample rerun on the sparse solver |
| ring (extracted) | slow | 7 | 2.084 GHz | 1.015 ps | 3.789 ps | 267 |
| ring (extracted) | fast | 7 | 2.828 GHz | 0.861 ps | 2.498 ps | 375 |

The band 4 run is a scratch configuration that differs from the gimbalclock one only in the band
that the command names. Band 4 is the band that the osc bench picked at vpreset at slow and 125 C
in the CI run of commit 3300a25, so it puts the schematic ring near 2.97 GHz there.

## Outcome

The row is not met at slow in either configuration. It is not an effect of the ring's frequency
in band 7, because in band 4 the schematic ring runs within 5% of 2.97 GHz and still reads
3.58 ps. Under mismatch the standard deviation of a single spacing at slow is 0.85 to 1.8 ps on the
schematic, against the 0.73 ps that a random part of 2.2 ps at 3 sigma allows, so the ring's
mismatch must come down. That is a change to the ring and is not part of this attempt.

On the extracted ring the nominal figure (0.86 to 1.02 ps) is above the 0.5 ps allowed for the
systematic part at every corner, against 0.14 to 0.22 ps on the schematic. The spacings into ph1,
ph3, ph5 and ph7 are the long ones, and those phases carry 1.5 to 3.3 fF more wiring than ph0, ph2,
ph4 and ph6 (ring layout document, wiring table). A scratch run of the tt nominal deck with
capacitors to ground that bring every phase to 44.65 fF of wiring read 0.39 ps in place of
0.88 ps. The remaining 0.39 ps was not traced.
