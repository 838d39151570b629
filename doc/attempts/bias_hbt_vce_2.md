# bias_hbt_vce, attempt 2: replica-biased cascode, a vbe off the reference, gate from a divider

## Change

Each HBT that conducted at a high vce now has something between its collector and the node that
sits near vdd before the current flows.

| device | before | now |
|---|---|---|
| q2 (xq2a to xq2h) | collector on pg | collector on c2, behind xcq2 (hv NMOS w=20u l=0.5u) with its gate on vcl |
| stack for vcl | none | xcl_f (hv PMOS gated by off, about 12 uA, none in power-down) into xcl_n (hv NMOS diode w=10u l=0.5u), xcl_r (12 kohm rppd) and xcl_q (HBT diode) |
| xqbf | cbf floats near vdd until the follower conducts | xcl_b, a twin of xcl_n, sinks about 12 uA from cbf, so dbf conducts from the ramp on |
| xqbn | 1.5 kohm (xrcbn) from vbc | HBT diode xdbn from vbc, one vbe |
| xqb (window_comp) | collector on pbw | collector on cqb, behind xcqb (hv NMOS w=20u l=0.5u) with its gate on vcw, a rhigh divider at 0.78 of vdd |

xcl_n runs at the same current density as xcq2, so q2's collector sits at vcm, a vbe plus about
0.3 V, at every corner. xcl_b shares xcl_n's gate and source, so dbf's copy current equals the
stack current and needs no HBT of its own. The divider in window_comp draws about 6 uA whenever vdd is up. A switch on vbn was tried first, but it
closed only as vbn rose, so vcw still sat near vdd when xqb started (1.52 V at tt). An hv NMOS in
place of xdbn, with gate and drain on vbc, left xqbn only 0.52 V settled at tt.

The bench deck reads the new collectors (c2, cqb) and includes xcl_q and xdbn in every worst case.
Its tests drive the new nodes in their stand-in cells, fail when xcl_q, xdbn or cla is missing, and
check that xdbn's vce counts.

## Runs

bias_startup bench at each corner and the four crossings, on a scratch copy of commit 7bd363f
outside the repository, bias and window_comp as schematic transistors, 21 December 2026. The
reference runs are the same copy without the change (corners 04:37 to 04:44 UTC, crossings 05:01
to 05:02 UTC).

| run | attempt 2 run | vce_on_max_v, reference | vce_on_max_v, attempt 2 | settled vce, attempt 2 | startup_ns, reference | startup_ns, attempt 2 | cpu_s |
|---|---|---|---|---|---|---|---|
| tt | 05:11 UTC | 2.342 | 1.281 | 0.689 to 0.879 | 19.61 | 29.99 | 30.0 |
| slow | 05:11 UTC | 2.176 | 1.290 | 0.625 to 0.725 | 39.67 | 39.55 | 31.9 |
| fast | 05:12 UTC | 2.470 | 1.316 | 0.707 to 1.052 | 29.57 | 29.81 | 25.6 |
| cold_slow | 05:12 UTC | 2.219 | 1.214 | 0.433 to 0.917 | 35.05 | 35.25 | 24.0 |
| hot_fast | 05:13 UTC | 2.162 | 1.263 | 0.615 to 0.773 | 33.19 | 33.01 | 30.7 |
| slow_passives | 05:13 UTC | 2.343 | 1.256 | 0.717 to 0.933 | 21.21 | 21.31 | 29.0 |
| fast_passives | 05:14 UTC | 2.339 | 1.302 | 0.652 to 0.829 | 17.79 | 29.39 | 28.7 |

The largest vce of each former offender, from the same corner decks rerun with every HBT's
collector current and vce written out:

| device | tt | slow | fast |
|---|---|---|---|
| q2 | 2.302 to 0.977 V | 2.160 to 0.794 V | 2.432 to 1.133 V |
| xqb | 2.342 to 1.189 V | 2.176 to 1.079 V | 2.470 to 1.289 V |
| xqbf | 1.736 to 1.281 V | 1.704 to 1.290 V | 1.801 to 1.316 V |
| xqbn | 1.520 to 0.840 V | 1.306 to 0.708 V | 1.663 to 0.937 V |

The follower xqbf now sets the figure at every corner and at cold_slow (the other crossings were
not broken down by device). It conducts its first microampere 7 to 15 ns after the ramp starts,
before vbn has risen from about 0.5 V, while cbf sits a vbe below vdd.

## Settled outputs

| run | vbn (V) | iptat (uA) | vpreset (V) | vth_lo (V) | vth_hi (V) |
|---|---|---|---|---|---|
| tt | 1.0307 to 1.0316 | 24.900 to 24.844 | 1.1886 to 1.1887 | 0.69734 to 0.69687 | 1.6935 to 1.6924 |
| slow | 0.94478 to 0.94542 | 29.859 to 29.804 | 1.0011 to 1.0011 | 0.70103 to 0.70051 | 1.7025 to 1.7013 |
| fast | 1.0857 to 1.0868 | 21.407 to 21.341 | 1.3163 to 1.3164 | 0.69419 to 0.69369 | 1.6859 to 1.6847 |
| cold_slow | 1.0950 to 1.0960 | 17.575 to 17.556 | 1.3222 to 1.3222 | 0.69889 to 0.69871 | 1.6973 to 1.6969 |
| hot_fast | 0.92922 to 0.92994 | 36.444 to 36.355 | 0.97962 to 0.97972 | 0.69284 to 0.69214 | 1.6826 to 1.6809 |
| slow_passives | 1.0176 to 1.0184 | 22.708 to 22.643 | 1.1712 to 1.1712 | 0.69193 to 0.69132 | 1.6804 to 1.6789 |
| fast_passives | 1.0468 to 1.0479 | 27.569 to 27.521 | 1.2087 to 1.2087 | 0.70403 to 0.70366 | 1.7098 to 1.7089 |

The largest move is iptat, 0.31% down at fast. vbn rises by at most 0.1%. The likely causes are
the Early effect of q2 and xqbn, which now run at a lower vce, but no run separated them.

## What else moves

- The bias block draws 12 to 25 uA more (0.646 to 0.664 mA at tt) for the stack and dbf's copy
  current, none of it in power-down. window_comp draws 4 to 9 uA more (0.042 to 0.048 mA at tt),
  also with the bias block powered down.
- startup_ns rose from 19.6 to 30.0 ns at tt and from 17.8 to 29.4 ns at fast_passives, although
  vbn follows the same waveform within 3 mV from 15 ns on. In both runs vbn overshoots by 2.0% at
  about 28.5 ns. The reference peak lies 0.1 mV (tt) and 0.4 mV (fast_passives) inside the 2% band
  and the changed one 0.5 and 0.2 mV outside, so the figure jumps to the time the overshoot falls
  back.
- Settled vce is now 0.62 to 1.05 V at the corners. The least settled vce at cold_slow, 0.433 V, is
  the follower's and is unchanged (0.436 V in the reference).
- The largest HBT self-heating fell from 2.9 to 1.9 K at tt, since xqbn dissipates less.
- With a 20 ns supply ramp vce_on_max_v was 1.287, 1.287 and 1.336 V (tt, slow, fast), and with a
  200 ns ramp 0.879, 0.867 and 1.052 V. These are the bench deck's own runs with only the ramp and
  the stop time changed (600 ns), 05:18 to 05:22 UTC, and are not sign-off runs.

## Result

Met at tt, slow, fast and the four crossings, with the settled outputs within 0.31% and the
start-up within 40 ns. Every bench that includes the bias block sees the new stack and the lower
iptat, so the change must be rerun in the whole loop before it goes in.

## In the whole sign-off

The change went into the design as commit db21b81 and was run by a whole `.ci/run` on a clean
clone of that commit (21 December 2026, started 05:28 UTC). Every bias_startup figure matched the
runs above, but the drift bench stopped at tt: its operating point of ring, bias and pump at 125 C
found no solution (gmin and source stepping failed, then a time step too small at the core's xq1),
so the sign-off ended in an error. The change was reverted. Before it returns, the drift deck's
operating point (and the pump deck's, which has the same kind of start) must converge with it at
every corner and both temperature ends.
