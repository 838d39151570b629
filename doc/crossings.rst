Crossings
=========

The sign-off corners pair each process extreme with one temperature end and one supply. The slow
corner is ss at 125 C with the low supplies, the fast corner is ff at -40 C with the high supplies,
and in both the passives and HBTs follow the MOS devices. The crossings put together what those
corners keep apart. Each block's shortest bench is run once at four crossings, outside CI, and its
figures are judged against the same rows as at the corners.

Conditions
----------

.. list-table::
   :header-rows: 1
   :widths: 18 10 10 14 12 12 10 14

   * - Crossing
     - MOS
     - HBT
     - rppd, cap_cmim
     - vdd
     - vdd_logic
     - Temperature
     - ``SIGNOFF_CORNER``
   * - cold_slow
     - ss
     - wcs
     - wcs
     - 2.375 V
     - 1.14 V
     - -40 C
     - slow
   * - hot_fast
     - ff
     - bcs
     - bcs
     - 2.375 V
     - 1.14 V
     - 125 C
     - fast
   * - slow_passives
     - ff
     - bcs
     - wcs
     - 2.5 V
     - 1.2 V
     - 27 C
     - fast
   * - fast_passives
     - ss
     - wcs
     - bcs
     - 2.5 V
     - 1.2 V
     - 27 C
     - slow

The two crossings of passives against transistors run at 27 C and the nominal supplies, so only the
skew between the passives and the active devices differs from the typical corner. The temperature
ends are crossed with the process in cold_slow and hot_fast.

Benches
-------

Three benches cover every block, and none of them can be left out:

* div holds the ring, outbuf, phase_mux, fdmp_counter, phase_acc, retime, cml2cmos, tspc_div and
  cmos2cml, with the ring's band search at the crossing. No other bench short of the loop holds the
  prescaler and counters.
* pump holds pfd, cp, loop_filter and bias, with the ring and outbuf for the band, lock point and
  gain at the crossing. It is the only short bench with the pfd and the filter.
* bias_startup holds bias and window_comp, and is the only short bench with the window comparator.

The osc and drift benches hold no block that these three leave out. The drift bench also sets its
own temperatures (-40 and 125 C), so at a crossing it would differ from a sign-off corner in process
and supply only.

A bench is judged by its rows that hold at every corner. Rows held to the typical corner and rows
over mismatch samples (ref_spur_mismatch) are not judged.

Running
-------

``make crossings`` runs ``tb/crossings.py``. For each crossing it writes a header and a cell
netlist in the form the sign-off tool gives a bench, sets the same ``SIGNOFF_`` variables, and runs
the bench's own command, or its deck and post script, unchanged. ``SIGNOFF_CORNER`` names the
sign-off corner of the same MOS process. Each run has its own folder,
``build/crossings/CROSSING/BENCH``, and the collected table goes to ``build/crossings/table.md``.
The script exits non-zero and names the case when a bench fails or prints no figure for one of its
rows. A figure outside its limit is recorded as a miss. ``--bench`` and ``--crossing`` select
cases, and ``--collect`` rebuilds the table from the logs of an earlier run.

A bench's thread pools are held to one worker, so every run uses one ngspice process at a time.

Results
-------

The div runs were made with ``make crossings`` on a clean export of commit a94e382 from 02:07 to
02:51 UTC on 21 December 2026. Commit 5d1dc25 then changed the pump bench, and no
other bench or cell, so that it measures the ring's band, lock point and gain at its own corner.
``tb/crossings.py`` and the ``crossings`` target of the Makefile were added to each export. Every
run used one ngspice process at a time on the shared 8-core machine, and every figure comes from the
schematic netlists (``cells/*.spice``), all blocks of a bench as transistors.

=============  ============  ==================================  =========  =======  ======  =====  =====
Crossing       Bench         Row (figure)                        Limit      Value    Result  cpu_s  Start
=============  ============  ==================================  =========  =======  ======  =====  =====
cold_slow      div           div_count (count_errors)            max 0      0        met     788    02:07
cold_slow      div           retime_margin (retime_margin_ps)    min 25 ps  65.1 ps  met
hot_fast       div           div_count (count_errors)            max 0      0        met     592    02:20
hot_fast       div           retime_margin (retime_margin_ps)    min 25 ps  67.4 ps  met
slow_passives  div           div_count (count_errors)            max 0      0        met     561    02:30
slow_passives  div           retime_margin (retime_margin_ps)    min 25 ps  68.6 ps  met
fast_passives  div           div_count (count_errors)            max 0      0        met     551    02:39
fast_passives  div           retime_margin (retime_margin_ps)    min 25 ps  64.9 ps  met
cold_slow      pump          ref_spur (ref_spur_dbc)             max -35    -74.7    met     26     03:49
hot_fast       pump          ref_spur (ref_spur_dbc)             max -35    -65.3    met     34     03:49
slow_passives  pump          ref_spur (ref_spur_dbc)             max -35    -72.3    met     26     03:50
fast_passives  pump          ref_spur (ref_spur_dbc)             max -35    -69.2    met     31     03:50
cold_slow      bias_startup  bias_startup (startup_ns)           max 50 ns  35.1 ns  met     18     03:06
cold_slow      bias_startup  bias_hbt_vce (vce_on_max_v)         max 1.6 V  2.22 V   miss
hot_fast       bias_startup  bias_startup (startup_ns)           max 50 ns  33.2 ns  met     19     03:06
hot_fast       bias_startup  bias_hbt_vce (vce_on_max_v)         max 1.6 V  2.16 V   miss
slow_passives  bias_startup  bias_startup (startup_ns)           max 50 ns  21.2 ns  met     21     03:06
slow_passives  bias_startup  bias_hbt_vce (vce_on_max_v)         max 1.6 V  2.34 V   miss
fast_passives  bias_startup  bias_startup (startup_ns)           max 50 ns  17.8 ns  met     23     03:07
fast_passives  bias_startup  bias_hbt_vce (vce_on_max_v)         max 1.6 V  2.34 V   miss
=============  ============  ==================================  =========  =======  ======  =====  =====

Spurs are in dBc. The div runs took 2492 CPU s, the pump runs 117 and the bias_startup runs 80.

Every row of the div bench and ref_spur are met at every crossing.

The pump bench first failed at hot_fast (runs of 02:59 and 03:02 UTC on commit 5d1dc25). Its ring
runs placed the lock in band 13 at 1.267 V and picked pump code 2, and the operating point of the
first pump run then failed: gmin and source stepping failed, and the transient operating point
stopped on a time step too small at the bias block's xq1. Direct Newton never converges on the pump
deck, so its operating point comes from dynamic gmin stepping, and the HBTs' self-heating bends that
path. The default steps lost it at 13 of 60 codes and lock voltages at hot_fast. The deck now has a
third start that divides gmin by 2 a step, tried only when the first two find no operating point.
The pump rows above were made with it at 03:49 and 03:50 UTC, in the working tree of commit 784eb5e
with that start added (no cell changed). At hot_fast the first two starts failed and the third
converged, and every other crossing ran from the first start. The pump bench of a94e382, which took
the fast corner's recorded lock point (band 15, code 0, 1.474 V), gave -62.2 dBc at hot_fast.

bias_hbt_vce is missed at every crossing, as it is at every sign-off corner. The row stays open.

The bias_startup runs above were repeated at 03:06 UTC on 21 December 2026, in the working tree of
commit 5d1dc25 with the deck's conduction test changed from a vbe above 0.65 V to a collector
current above 1 uA (no cell changed). The first runs, with the vbe test, read 2.24, 1.27, 2.35 and
2.35 V. At 125 C a vbe of 0.6 V already carries several microamperes, so the vbe test had missed
the PTAT core's q2 (2.16 V) and the window comparator's qb (2.24 V) at hot_fast, and the same two
devices at the slow corner. The same two devices set the figure at every crossing.

Other figures of the same runs:

=============  ============  ============  ==============  =======================  ================
Crossing       div band,     Ring          Narrowest mux   Pump lock (band, vctrl,  bias iptat,
               vctrl         frequency     pulse           gain, code)              vbn
=============  ============  ============  ==============  =======================  ================
cold_slow      7, 1.138 V    2.982 GHz     11.9 ps         7, 1.139 V, -0.71, 0     17.6 uA, 1.095 V
hot_fast       13, 1.266 V   2.962 GHz     125.8 ps        13, 1.267 V, -0.52, 2    36.4 uA, 0.929 V
slow_passives  9, 1.249 V    2.976 GHz     109.8 ps        9, 1.248 V, -0.84, 0     22.7 uA, 1.018 V
fast_passives  12, 1.143 V   2.943 GHz     112.0 ps        12, 1.141 V, -0.38, 3    27.6 uA, 1.047 V
=============  ============  ============  ==============  =======================  ================

The div bench's vctrl is the band search's first estimate, so its ring runs up to 0.9% off 2.97 GHz.
At cold_slow the narrowest multiplexer pulse is 11.9 ps, a runt as at the slow corner (0.7 ps), and
no cycle is miscounted. The pump gains are in GHz/V. The div and pump benches find the same band
at every crossing.

Supply sweep of the drift bench
-------------------------------

``make drift-sweep`` runs the drift bench, with its bias run, at each corner's process and
temperatures with vdd from 2.375 to 2.625 V in 25 mV steps, a run folder each, and writes one
table. It ran on 21 December 2026 on the final ring and the bias block with its collector cascodes,
schematic. The first run (15:22 to 15:47 UTC) used KLU and gmin divided by 3 a step, and six
points found no operating point (slow at 2.45, 2.475, 2.55 and 2.575 V, 125 C; fast at 2.425 and
2.45 V, -40 C). Those six ran again (16:25 to 16:30 UTC) with the decks as they are now, on the
sparse solver; five gave figures and slow at 2.475 V stopped in the bias run at -40 C, the one
operating point of the sweep that the sparse solver does not find (``signoff/pending``,
bias_operating_point). The operating point does not change a figure, so the two runs' figures
stand together. Margins are in mV, and the bands are those chosen at -40 and 125 C.

=====  ======  ======  ==============  =======  ======  ===========================================================
vdd    Corner  Margin  Bracket margin  Pushing  Bands   Run
=====  ======  ======  ==============  =======  ======  ===========================================================
2.375  tt      394.3   214.9           0.035    7, 7    first run
2.400  tt      395.2   213.4           0.032    7, 7    first run
2.425  tt      396.0   211.7           0.036    7, 7    first run
2.450  tt      396.8   210.1           0.026    7, 7    first run
2.475  tt      397.4   208.7           0.024    7, 7    first run
2.500  tt      397.7   207.6           0.026    7, 7    first run
2.525  tt      398.2   206.2           0.018    7, 7    first run
2.550  tt      398.9   204.5           0.017    7, 7    first run
2.575  tt      398.9   202.8           0.017    7, 7    first run
2.600  tt      399.8   203.3           0.020    7, 7    first run
2.625  tt      399.8   201.5           0.018    7, 7    first run
2.375  slow    29.1    29.1            0.090    4, 4    first run
2.400  slow    34.0    34.0            0.085    4, 4    first run
2.425  slow    38.6    38.6            0.081    4, 4    first run
2.450  slow    42.9    42.9            0.078    4, 4    second run
2.475  slow                                             second run: no operating point of the bias run at -40 C
2.500  slow    50.7    50.7            0.074    4, 4    first run
2.525  slow    54.3    54.3            0.074    4, 4    first run
2.550  slow    57.8    57.8            0.074    4, 4    second run
2.575  slow    61.3    61.3            0.075    4, 4    second run
2.600  slow    64.6    64.6            0.077    4, 4    first run
2.625  slow    67.9    67.9            0.080    4, 4    first run
2.375  fast    269.4   269.4           0.072    11, 13  first run
2.400  fast    269.1   269.1           0.072    11, 13  first run
2.425  fast    267.6   267.6           0.074    11, 13  second run
2.450  fast    266.4   266.4           0.074    11, 13  second run
2.475  fast    266.5   266.5           0.074    11, 13  first run
2.500  fast    250.2   182.8           0.048    11, 13  first run
2.525  fast    250.0   185.8           0.063    11, 13  first run
2.550  fast    250.0   188.8           0.035    11, 13  first run
2.575  fast    249.6   191.3           0.038    11, 13  first run
2.600  fast    249.3   193.8           0.039    11, 13  first run
2.625  fast    248.8   196.1           0.048    11, 13  first run
=====  ======  ======  ==============  =======  ======  ===========================================================

Every row is met wherever the bench gave a figure: the least margin is 29.1 mV and the least
bracket margin 29.1 mV (slow, 2.375 V), the largest pushing 0.090, and no chosen band lies within
three bands of either end of the bank. On the first version of the redesigned ring (commit e60fa05)
the same sweep had missed the bracket margin at every slow supply and the pushing at tt and fast.

The preset bench (bias, preset_ref and the loop filter as transistors) ran at the four crossings on
21 December 2026 with ``tb/crossings.py --bench preset``, 8.5 to 10.4 CPU s a run. Its rows are met
at all four: the down offset reads -0.2446, -0.2438, -0.2406 and -0.2469 V and the up offset
0.2425, 0.2564, 0.2487 and 0.2512 V (cold_slow, hot_fast, slow_passives, fast_passives).
