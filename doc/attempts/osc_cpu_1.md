# osc CPU, attempt 1: klu transients, 25 steps a cycle, shorter pilots

## Change

The osc bench was to take at most 240 CPU s a run, against 343 to 550 CPU s in the CI run of
commit 0e4a09a. Three changes were made to the bench, none to a cell or a row.

- Each transient's operating point still comes from the sparse solver, in a run of its own that
  writes every node. The transient then runs on KLU with every node held at those voltages
  through its operating point (.ic), so only the devices' internal nodes are solved again. Nodes
  that reach only the kit's resistors stay free, because KLU has no diagonal element for them. A
  KLU run that fails is repeated whole on the sparse solver.
- The group runs step at 25 points a cycle of their top instead of 50.
- The pilots step at 25 points a cycle of 6.5 GHz instead of 9 GHz and stop after a 2 ns hold
  instead of 3 ns.

## Runs

osc bench through `signoff sim` at each corner, ring, outbuf, bias and cp as schematic transistors,
21 December 2026, on a machine shared with other runs (load average 6 to 9 on 8 cores). The CI
figures come from the CI run of commit 0e4a09a, which ran on every core at once. That commit's
bench, run again on the shared machine at tt and -40 C, took 535.7 CPU s with the CI run's figures.

| corner, temperature | CPU s, CI | CPU s, attempt 1 | points, CI | points, attempt 1 |
|---|---|---|---|---|
| tt, -40 C | 549.9 | 204.1 | 27660 | 14137 |
| tt, 125 C | 349.6 | 128.5 | 26924 | 13761 |
| slow, -40 C | 501.2 | 238.7 | 24947 | 12776 |
| slow, 125 C | 343.2 | 157.7 | 24249 | 12422 |
| fast, -40 C | 539.5 | 266.4 | 30779 | 15703 |
| fast, 125 C | 421.7 | 229.7 | 29872 | 15228 |

On a 10 ns piece of the band 0 run at tt and -40 C, KLU from the held operating point gave the
same 2422 time points and 12348 Newton iterations as the sparse solver, with voltages within
13 uV, and cut the factor and solve time from 12.5 to 5.4 s of 42.9 s. The load of the devices is
the rest, and at -40 C it takes 5 to 6 Newton iterations a point against 3.2 at 125 C, whatever
the tolerances (abstol 1e-7, vntol 1e-4 or reltol 1e-2 changed the iterations by less than 3%).

Against a run at 100 steps a cycle (tt, 125 C, 503 CPU s) the 25-step run read the top band 0.33%
low and the gain ratios 0.017 nearer 1, where the CI run at 50 steps read 0.07% and 0.0003. Every
count and band figure is unchanged at every corner.

## Result

Met at every point but fast and -40 C (266.4 CPU s). The -40 C runs cost more than the 125 C ones
because of the Newton iterations, not the time points. Less time a point needs shorter settling
or measuring windows, whose readings move with the ring's settling (about 0.4 ns) after each vctrl step.
