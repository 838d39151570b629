# drift_bracket, attempt 1: vdd-referred tuning with a half-rhigh sink (commit e60fa05)

## Change

The ring's loads copy the gate drive of a diode-connected hv PMOS at vdd, which carries a fixed HBT
sink current less a current set by vctrl in a degenerated lv NMOS. The sink's emitter resistor is
half rhigh and half rppd. Every tail has a 0.2 V collector drop, and the bank switches are three
times wider.

## Runs

Drift bench (`signoff sim ... drift --corner C [--at vdd=V]`), schematic of ring, outbuf, bias and
cp, 21 December 2026. The bracket margins were computed from the tuning curves that each run
printed, with the bench's own parabola and window.

| corner, supply | drift margin_mv | bands cold / hot | worst bracketing band, margin |
|---|---|---|---|
| slow, 2.375 V | 167.7 | 3 / 3 | band 4 chosen at -40 C, run at 125 C: -64 mV |
| slow, 2.625 V | 171.5 | 3 / 3 | not computed |
| tt, 2.375 V | 420.9 | 6 / 7 | not computed |
| tt, 2.625 V | no figure | | the curves run at 125 C found no operating point |
| fast, 2.375 V | 276.4 | 10 / 12 | not computed |
| fast, 2.625 V | 246.6 | 10 / 12 | not computed |

## Result

Not met at slow. The ring at a fixed vctrl slowed by 5.5% from -40 to 125 C in band 3 and by 0.1%
in band 10 (tt: band 0 -8.2%, band 15 -0.1% at 1.2 V), so the slow corner's low bands moved their
lock point by about 0.4 V against the preset's 0.33 V.
