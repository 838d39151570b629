# bias_hbt_vce, attempt 1: cascodes on two vbe and on vth_hi

## Change

The HBTs that set the row conduct their first microampere while their collectors still sit near
vdd: the PTAT core's q2 (collector pg, during the supply ramp), the window comparator's bias HBT
xqb (collector pbw, as vbn rises) and the tail follower xqbf (collector cbf). Three changes were
made to the bias and window_comp schematics.

- q2's eight collectors moved to a new node c2 behind an hv NMOS cascode (w=20u l=0.5u, drain pg).
  Its gate sits on a stack of two diode-connected HBTs fed with about 12 uA by an hv PMOS gated by
  off, so the stack draws nothing in power-down.
- A copy of the stack current is taken from cbf by an HBT whose base is on the stack top and whose
  emitter sits on a diode. dbf therefore conducts before the follower does.
- xqb's collector moved to a new node behind an hv NMOS cascode (w=20u l=0.5u, drain pbw) with its
  gate on vth_hi.

The bench deck was changed to read the new collectors and to include the four new HBTs in its
worst case, so no device escapes the row.

## Runs

bias_startup bench on a scratch copy of commit 7bd363f outside the repository, bias and
window_comp as schematic transistors, 21 December 2026. The reference runs are the same copy
without the change.

| corner | run | vce_on_max_v | set by | settled vce | startup_ns | iptat_ua | cpu_s |
|---|---|---|---|---|---|---|---|
| tt | reference, 04:37 UTC | 2.342 | xqb | 0.693 to 1.376 | 19.61 | 24.900 | 21.2 |
| slow | reference, 04:43 UTC | 2.176 | xqb (q2 2.160) | 0.655 to 1.165 | 39.67 | 29.859 | 26.9 |
| fast | reference, 04:44 UTC | 2.470 | xqb (q2 2.432) | 0.715 to 1.583 | 29.57 | 21.407 | 18.9 |
| tt | attempt 1, 04:40 UTC | 1.520 | xqbn | 0.550 to 1.264 | 32.21 | 24.820 | 28.8 |
| slow | attempt 1, 04:44 UTC | 1.423 | copy HBT on cbf | 0.309 to 1.109 | 36.75 | 29.767 | 22.4 |
| fast | attempt 1, 04:45 UTC | 1.663 | xqbn | 0.594 to 1.368 | 31.61 | 21.321 | 20.1 |

The device that sets each figure was found from the same decks rerun with every HBT's collector
current and vce written out.

## Result

Not met at fast. The cascodes took q2 to 0.71 V and xqb to 0.80 V at tt, and the copy current
took the follower from 1.74 to 1.28 V. The fast figure is now set by the tail reference HBT xqbn
(1.663 V at 9.6 uA, 8.8 ns after the ramp starts), which the change did not touch. The reference
run has the same 1.663 V at fast, hidden behind the larger figures, because vbc is driven up ahead
of vbn and the 1.5 kohm in the collector drops nothing at that current.

The settled state also got worse. Two vbe fall faster with temperature than the cascode's vgs, so
q2's settled vce fell to 0.31 V at slow (125 C), and xqb's cascode on vth_hi left it 0.52 to 0.59
V. Both are below the range these devices had before. Attempt 2 sets the q2 cascode from a
replica of its own vgs and gives xqb's cascode a higher gate.
