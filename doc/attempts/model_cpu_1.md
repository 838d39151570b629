# model CPU, attempt 1: klu for the kick runs, shorter ring and latency runs, a coarser start-up step

## Change

The target was 240 CPU s a run of the model bench, inside the architecture's 5 minutes and toward
the whole sign-off's 180 CPU minutes. Five changes were made, none of them to a cell.

- The two impulse sensitivity runs use klu and are repeated as a pair on the sparse solver if either
  fails. At tt the pair gave the same crossings as the sparse solver (every kick's sensitivity to
  four digits), with the same 15026 iterations, and its factor and solve time fell from 11.7 to
  6.4 s a run.
- Every ring run of the bench settles for 1.2 ns before its 1.5 ns window, in place of 2 ns.
- The start-up run takes a 50 ps step limit in place of 20 ps. At tt the start-up time read
  29.775 ns, against 29.770 ns at 20 ps and 29.7725 ns at 5 ps.
- The divider latency run stops 1.5 ns after the release in place of 2.5 ns. The first fdiv edge
  came 0.37 to 0.83 ns after the release at the three corners.
- The tail bias of the latency run settles in a deck of its own (bias block and tails, 200 ns), in
  place of a first 200 ns run of the whole prescaler with its supplies off. vbn moved by 4 uV and
  the divider latency by under 0.01 ps at tt.

## Runs

`signoff sim` of the model bench in a scratch folder, schematic, 21 December 2026, on a
shared machine with a load average near 7. The reference is the CI run of commit 0e4a09a.

| corner | CI run of 0e4a09a, cpu_s | this branch, cpu_s | run |
|---|---|---|---|
| tt | 346.3 | 276.1 | final_model_tt, 21:35 UTC |
| slow | 372.3 | 337.8 (238.3 at lighter load, without the latency bias deck) | final_model_slow, 21:40 UTC |
| fast | 471.8 | 281.7 | new_model_fast, 21:21 UTC |

The same kick run took 33.1 s in one run and 48.6 s in another at slow with the same 15008
iterations, so a single cpu_s reading here carries about a third of error. Run side by side at tt
(21:58 UTC, one ring run at a time in both), commit e3161f8 took 348.6 s and this branch 300.4 s:
latency 60.9 to 31.4 s, start-up 25.5 to 10.0 s, the kick pair 103.6 to 91.0 s, with the same
figures as final_model_tt.

Every row kept its state. The largest moves were kvco_cold_ghz_per_v at slow (-0.459 to -0.454
GHz/V), bw_hot_code_cold_mhz at slow (-1.0%), pm_swap_deg at slow (52.12 to 52.27 deg) and
jitter_ps at slow (-0.36%). Codes and bands were unchanged at every corner.

## Result

Not met at tt and fast. What remains is mostly the kick pair (about 90 s at tt, 106 s at fast),
sixteen operating points of the noise runs (40 to 55 s, every one through gmin stepping), about a
dozen ring runs (5 to 6 s each) and the swap's two pump runs. Two more levers were tried and left
out: 50 steps a cycle in the kick runs cut their CPU by a fifth but moved the ring's phase noise at
1 MHz by 0.9 dB, and a larger gmin factor in the noise runs saved time at some bias points and
cost more at others.
