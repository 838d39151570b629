# bias_hbt_vce, attempt 3: attempt 2 again, with the decks' operating points mended

## Change

The circuit of attempt 2 (collector cascodes on q2 and xqb, the clamp stack xcl_f, xcl_n, xcl_r and
xcl_q, xcl_b on the follower's collector, and the HBT diode xdbn in place of xrcbn) went back into
cells/bias.spice and cells/window_comp.spice unchanged, with the bias_startup deck and its tests of
that attempt.

Attempt 2 was reverted only because the drift bench's operating point at tt and 125 C failed with it
in a whole sign-off run. That failure belongs to the decks and not to the bias block: ngspice's plain
Newton start does not converge for the npn13G2 away from 27 C, so every operating point comes from
gmin stepping, and with KLU the stepping lost its path at isolated points with either bias block.
The decks whose operating point holds the bias block or the ring now use the sparse solver
(`doc/failures.rst`, section "Ring tuning law, standby and preset").

## Runs

`signoff sim signoff/gimbalclock.toml bias_startup --corner C`, bias and window_comp as schematic
transistors, 21 December 2026, 15:17 to 15:33 UTC.

| corner | vce_on_max_v | settled vce | startup_ns | iptat (uA) | vpreset (V) | cpu_s |
|---|---|---|---|---|---|---|
| tt | 1.281 | 0.689 to 0.879 | 29.99 | 24.844 | 1.1887 | 55.6 |
| slow | 1.290 | 0.625 to 0.725 | 39.55 | 29.804 | 1.0011 | 55.2 |
| fast | 1.316 | 0.707 to 1.052 | 29.81 | 21.341 | 1.3164 | 52.5 |

The drift bench with the changed bias block at tt (2.5 V, and 2.375 and 2.625 V), 15:15 to 15:33
UTC, with KLU and gmin divided by 3 a step: every operating point converged, margin 397.7 mV, bracket margin
201.5 mV at 2.625 V, icp_kvco_ratio 1.017.

## Result

Met at every corner in these runs, and in the CI run of commit 3300a25 (21 December 2026, 16:36 UTC):
1.281, 1.290 and 1.316 V at tt, slow and fast, and every other row that has a bench met with the
changed bias block. The row left `signoff/pending`.
