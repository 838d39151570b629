# pump CPU, attempt 1: shorter law runs, then a shorter gain run and a nearer first guess

## Change

The target was 4 CPU minutes for the pump bench's 13 runs (the architecture allows 1 minute). The
law runs' windows start at 1.2 ns in place of 1.5 ns, which read within 160 ppm of the old windows
in every law run of the CI run of commit 0e4a09a and picks the same band. A second change started
the gain run's first window at 1.2 ns in place of 2 ns and placed the first pair with a gain of
-0.5 GHz/V in place of -0.8 GHz/V, so that two of the ten samples would need no second pair.

## Runs

`signoff sim` of the pump bench with its 10 samples in a scratch folder, schematic,
21 December 2026.

| run | change | total cpu_s | note |
|---|---|---|---|
| CI run of commit 0e4a09a | none | 644 | |
| new_pump, 21:25 UTC | both changes | not comparable (load) | the gain moved by up to 1.4%, pump_code went from 1 to 2 in samples 4 and 8 and ref_spur_dbc by 1.0 and 1.1 dB |
| final_pump, 21:47 UTC | law runs only | 734 at a load average near 7 | band, lock point, code and ring run count unchanged in all 13 runs |
| pair at tt, 21:49 UTC | law runs only, against commit e3161f8 run at the same time | 43.7 against 45.1 | |

## Result

Not met. The law change saves about 3% of a run. The gain run change was taken back, because the
samples' gain sits within 1% of the boundary between codes 1 and 2 (0.485 GHz/V), where a 1% move
flips the code. What a run costs is the two law runs, the gain run and the two pump transients,
each of which a figure needs. Note that the offset run's net charge moved from -0.078 to 0.346 fC
in sample 2 for a skew change of 1.6 fs, so the pump transient itself carries about 0.4 fC of
numerical noise.
