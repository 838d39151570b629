Design review
=============

The plan was reviewed before design work by reading it against the specification, the locked
limits and the kit's model files. No circuit was simulated in the review. Each finding below has
its failing case, its severity, the fix taken into the design and the run that covers it. A run
that is not built yet is marked so, and its part stands in ``signoff/pending``.

Severity is one of: breaks a row, erodes a margin, or hides a miss.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - O1
     - A counter clocked by the multiplexer output loses one eighth of a ring period on a select
       step of 7 made inside the window where both phases agree, so p = 0 to 7 without a carry
       gives 1.875 periods and K = 11184811 divides by 25.5 instead of 24.75.
     - breaks count, lock
     - The counter runs on the fixed phase ph_c and the selected phase only retimes its
       terminal count, so a period is base + d/8.
     - div bench (div_count, every FDMP period printed); ``model/fdmp.py`` reference with its
       tests on 2.875, 3.25 and the ratios 23.375, 24.5 and 26.0
   * - O4
     - A binary select with a polarity swap passes through opposite phases in 6 of 16 steps and
       leaves runt pulses that a counter can count.
     - breaks count at a corner
     - One-hot select, eight pairs on one load, select changes only while the terminal count
       is low.
     - div bench prints the narrowest multiplexer pulse; div_count. Slow and fast runs are
       not made yet.
   * - L5
     - Ten cycles at K = 11184811 reach S = 8 with 6% probability and S = 1 never, so the
       divider's extremes would not be run on transistors.
     - erodes count margin
     - A fixed sequence 8, 1, 8, 8, 1, 1, 4, 8, 1, 4 in the div bench.
     - div_count at typical; the other corners and the crossings are not closed yet
   * - O2, B2
     - Sixteen bands from 2.25 to 3.9 GHz miss 2.8 GHz at fast and -40 C and 3.15 GHz at slow
       and 125 C, and a binary bank's largest step is at the top.
     - breaks band_low, band_high
     - Span of about 2.1 to 4.2 GHz at typical, set from the ring measured at both extremes.
     - osc bench (not built yet)
   * - O3, L1, B1
     - One band cannot hold 2.955 to 2.97 GHz from -40 to 125 C with 10% of tuning, because
       rppd rises 3% and the hv PMOS gain falls as T^-1.65.
     - breaks drift, band_overlap
     - At least 15% tuning per band at typical, a series rhigh section in each load against
       rppd's temperature coefficient, and a CTAT preset voltage for the band search.
     - drift and osc benches (not built yet)
   * - L2, B3, O5
     - With a pump current of V_BG/R the bandwidth runs 1.22 MHz at slow and 3.13 MHz at fast.
     - breaks bw, pm
     - PTAT pump current, a 2-bit pump code set from the gain measured in the chosen band, and
       b = 20.
     - model rows bw and pm at every corner (model not built yet)
   * - B3
     - A T(s) without delay reads about 56 degrees at fast where the sampling lag and loop
       latency leave about 50.
     - hides a miss
     - The model carries the PFD sampling delay and the divider and PFD latency.
     - model_phase_step and model_freq_step: the loop bench compares the settling run (from
       vpreset with 1.5 ns of phase error, then a ratio step from 24.75 to 24.625) with
       ``model/loop.py`` fed by block runs at the corner; the model bench's delay covers the
       divider and the pfd and pump from its own runs
   * - O5
     - The ring's gain is negative, which the plan did not state.
     - breaks sign
     - The pump's up current discharges vctrl.
     - The settling run locks with the pump sign as built. sign_tt waits for the ten-cycle
       transistor run, which does not start yet.
   * - L3
     - A frequency-window lock detector reads a loop 0.3% low that slips every 2.8 us as locked.
     - breaks lock detection
     - A phase-counting lock detector, frozen in standby with no loss event.
     - logic bench (not built yet)
   * - L4
     - A PFD left running in standby pairs the first fdiv edge with the wrong reference edge on
       about half of all wakes.
     - erodes relock
     - PFD held in reset with the dividers; dividers released on a rising refclk edge, PFD and
       pump on the next falling edge.
     - The PFD and dividers take separate holds at the top level. The wake variant of the
       ten-cycle run with offsets of plus and minus half an FDMP period is not built yet.
   * - B4
     - The output buffer on ph0 and ph4 alone loads one stage by 45 to 60 fF, a systematic
       spacing error of 2 to 4 ps, and the HBT area mismatch adds 2.3 to 2.7 ps at 3 sigma.
     - erodes phase_spacing
     - Equal dummy loads on every ring node and matched devices split into parallel instances.
     - phase bench (not built yet)
   * - B5
     - The whole sign-off was estimated at 35 to 73 minutes on 8 cores and a transistor
       settling run at 77 to 153 minutes a corner.
     - erodes CI time
     - The settling run uses a behavioural ring and dividers that emit fdiv edges only.
     - the loop bench prints the CPU time of each run

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The one-hot select lives in flops clocked by the FDMP edge. If they power up with no
       phase selected, or with two opposite phases, the multiplexer output is static and the
       prescaler never clocks again.
     - breaks start-up and wake
     - phase_acc takes the divider hold: while it is high, p = 0 and exactly sel0 is high.
     - The div bench starts from this reset. A transistor start-up run from an all-zero select
       is not built yet, and hold is still released asynchronously to the FDMP edge.
   * - R2
     - MC changes after an FDMP edge. If the counter read MC directly while the accumulator
       used the old value, S = 1 followed by S = 8 would give a period of 3.875 and a cycle of
       26.625 ring periods, which a whole-edge count does not see.
     - breaks count
     - MC is sampled once per FDMP edge and both the base and d of the period that starts there
       come from that sample. tspc_div decodes MC one state ahead so the sample is the right
       one. div_count compares each cycle with 23 + 0.375 S to within a sixteenth of a ring
       period, so an eighth shows.
     - div bench (its sequence holds every step between S = 1 and S = 8)
   * - R3
     - The relock figure starts at PFD release and leaves out the start-up of the ring and
       prescaler and the wait for a refclk edge.
     - hides a miss
     - The model's relock time must add the sequencer's wait, set from the measured start-up,
       and the synchronisation cycles.
     - model not built yet

Review of the first loop
------------------------

The first loop was reviewed from its netlists, benches, failure notes, plots and the waveforms of
one whole CI run. Findings F1 and F4 belong to the loop itself, F2 and F5 to the corners, F3 to the
run time, F6 to the form of the benches and F7 to start-up.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The ten-cycle transistor run never started, so count_tt, sign_tt and power had no figure.
       The whole chip has no operating point that ngspice finds, and a ``uic`` start from
       stitched group operating points gives NaN in the self-heating HBT model.
     - breaks count, sign, power
     - The ten-cycle run starts from a held state: a 2 ns power-up with ``uic`` that presets
       no HBT node, the bias block's and pump's operating point with the filter capacitors'
       internal nodes at the lock voltage, then one run in which the ring starts for 8 ns with
       vbn held through a bench switch and the loop goes on with vbn free. The NaN itself is
       the solver's (F7), so the run steps at 10 ps and repeats a run that stops at a smaller
       step.
     - loop bench, ten-cycle run (count_tt, sign_tt, power at typical; count and sign at every
       corner)
   * - F2
     - The FDMP retiming window is one phase step less setup and hold (37 ps at 2.97 GHz) and the
       sampling instant moves 39 ps between slow and fast, so at slow and 125 C phase 0 is taken
       one ring period late.
     - breaks div_count, count, lock at slow
     - Two-step retiming: phases 0 to 3 sample the counter's terminal count, a copy re-latched
       on the ph2 rise serves phases 4 to 7, and the FDMP edge keeps its timing. A half-select
       from the phase accumulator picks the copy.
     - div bench at every corner: div_count, and the project's row retime_margin (at least 25 ps)
       from div.retime_margin_ps
   * - F3
     - A ring run with its loads cost 3.2 CPU s per simulated ns, the band search made up to
       eight such runs one after another, and the div bench at fast passed its 30 minutes. A
       2-core machine could not finish CI inside its 120 minutes.
     - breaks CI time
     - m on parallel npn13G2 and rppd units (the ring's switching pairs stay split), KLU,
       balanced operating points with a charge kick, a band search from two runs and the
       binary bank's law, ring runs two at a time, the div sequence stopped after its last
       counted edge, the settling run at reltol 2e-3 with a 2 ns step limit, the ten-cycle run
       at 50 steps a ring cycle with an 8 ns held start, parallel MOS merged with ng, the osc
       and drift decks at looser tolerances checked against their frequencies, the drift
       bench's bias and pump from one operating point, the settling run with the bias at its
       operating point and the ratio step inside it, and no initial condition on the HBT
       substrate and resistor thermal nodes of the ten-cycle run. The whole sign-off took 127.6
       CPU minutes (141 by the benches' own cpu_s) in the CI run of 21 December 2026 on commit
       7bd363f, against 241 on 20 December. The loop bench at fast (1299 CPU s) and the osc
       bench at -40 C (356 to 419 CPU s) still miss their own budgets, in ``signoff/pending``.
     - every bench prints cpu_s; the README's benchmark table
   * - F4
     - lock_ppm compared the ring's mean frequency over a fixed microsecond with 24.75 x 120 MHz,
       so the modulator's phase at the ends of the window moved the figure by tens of ppm.
     - hides a lock, or would hide a slip
     - lock_ppm is the least-squares slope of the PFD phase error (fdiv edge minus its refclk
       edge) over the last microsecond, as ppm of the reference period. The bench also prints
       the final mean phase error.
     - lock_tt and lock; ``tests/test_measure.py`` checks the slope on a noise-shaped phase
       sequence of known slope in both signs
   * - F5
     - The ring's gain is -0.99 GHz/V at the lock point and near zero from 1.5 to 1.7 V, inside
       the window. The pump's code grid cannot put the typical loop at 2 MHz.
     - breaks bw_typ, bw, relock
     - The PMOS loads' gates follow vctrl through an NMOS source follower about 0.45 V down, so
       the loads stay in strong inversion up to 1.7 V and the window is kept. The code grid is
       re-centred (92 to 147 uA at typical, steps of 1.19, pump dc deck at tt, schematic) so the code picked from the gain
       gives 2 MHz at typical.
     - osc bench (the project's rows gain_flatness_low and gain_flatness_high at both
       temperature ends of every corner); model rows bw_typ, bw and pm
   * - F6
     - The benches were Python strings that wrote decks.
     - style
     - Every bench is a plain ngspice deck in ``tb/`` with its parameters as ``.param`` lines at
       its top. The bias start-up is a deck that signoff runs itself, and the command benches
       (div, loop) run decks through ``tb/spice.py``, which sets those parameters and includes
       the corner's header and netlist.
     - reading
   * - F7
     - A whole-chip power-up found the bias block's vbn settling only at about 158 ns at typical,
       and the simulation failing at 148 to 153 ns with NaN in the window comparator's HBT.
     - erodes wake and start-up
     - Kicks on the PTAT core, the V/R amplifier and the tail reference, each released by a
       mirror of the current it starts: vbn is within 2% at 20, 40 and 30 ns (tt, slow, fast).
       The NaN is the solver's. It names the last HBT of the netlist, not a faulty one, and the
       bias block with the ring alone shows it at 28 ns with a 20 ps step limit. During
       power-up, conducting HBTs of the bias and the window comparator see up to 2.5 V
       collector-emitter against the model's 1.6 V, which is open. The deck takes an HBT as
       conducting when its collector current exceeds 1 uA (a fixed vbe threshold missed the
       devices at 125 C).
     - bias_startup bench at every corner and at the crossings (rows bias_startup and
       bias_hbt_vce, the latter in ``signoff/pending``); the model bench's cold start checks the
       measured start-up time against the sequencer's wait

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - Re-latching the terminal count for every phase puts the FDMP edge after the counter's
       modulus decisions, so MC and the carry arrive late and 2.875 becomes 3.875 (or 3.25
       becomes 2.25).
     - breaks div_count, count, lock
     - Phases 0 to 3 sample the counter's own terminal count, one re-latch half a period after
       the counter's edge serves phases 4 to 7, and the FDMP edge stays at its first-cut time.
     - div bench at every corner; ``model/fdmp.py`` with the counter's decision edges, whose
       tests also show the G1 variant's 3.875 and 2.25 periods
   * - G2
     - With a PTAT pump, Icp |Kvco| moves by 1.42 from -40 to 125 C, so a code set at one end
       cannot hold 1.4 to 2.8 MHz at the other.
     - breaks bw, pm
     - 30% of the pump current comes from an HBT translinear loop (the PTAT current squared over
       a Vbe/R current), so Icp rises about 2.2 times from -40 to 125 C against the new ring's
       gain, which falls 1.9 to 2.6 times (pump dc decks and model-bench ring runs while
       designing, schematic). The drift bench's CI run reads the ratio D as 0.99, 0.69 and 1.18
       (tt, slow, fast), so slow stays open. At slow the ring's lock-point gain falls 3.1 times
       from -40 to 125 C against 1.9 at fast, a spread no pump law covers inside 0.8 to 1.25;
       three attempts on the ring and pump are recorded in ``doc/attempts``.
     - drift bench (the project's row icp_kvco_drift on the ratio D) and the model bench's runs
       with the code set at one end and run at the other (printed, not a row)
   * - G3
     - The div bench's sequence of 246.5 ring periods costs about 1000 CPU s at 12 s per ns.
     - breaks the CPU budget
     - Budget of 11 CPU minutes a run after the levers, met at every corner (369 to 615 CPU s
       in the CI run of 21 December 2026). In the CI run of commit f0b7082, on the final ring
       and prescaler, 609, 549 and 1170 CPU s (tt, slow, fast), over at every corner.
     - cpu_s printed by the div bench
   * - G4
     - The loop bench's ten transistor cycles and settling run cost more than its budget.
     - breaks the CPU budget
     - Budget of 20 CPU minutes a run after the levers; the settling run takes the divider
       latency from the ten-cycle run and holds the ratio step. 1051 to 1299 CPU s in the CI run
       of 21 December 2026, over at fast by the ten-cycle run; 1322 to 1763 CPU s in the CI run
       of commit f0b7082, over at every corner.
     - cpu_s for each run of the loop bench
   * - G5
     - The osc bench's 48 points at 5 CPU s each leave too little simulated time a point.
     - breaks the CPU budget
     - One operating point, then transients stepping band and vctrl, four bands a run, with a
       band law of each run's own from two pilot bands; 5 CPU minutes a run. 232 to 419 CPU s in
       the CI run of 21 December 2026, over at -40 C; 187 to 256 CPU s in the CI run of commit
       f0b7082, with the transients on KLU at 25 steps a ring cycle.
     - cpu_s of the osc bench; the README's benchmark table

Review of the corners
---------------------

The corners were reviewed as landed, from the netlists, the benches, one whole CI run on a clean
clone, the model against closed forms, the drift bench at the supplies that the corners leave out
and the logic against sequences that its bench does not run. The findings lie at the edges of the
supply and temperature ranges, in standby and in the logic's rarer sequences. H3, H6, H7, H10, H11
and H16 belong to the logic and are not mended yet, so each stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - In standby only the ring and outbuf switch off. phase_mux, fdmp_counter, phase_acc,
       retime, cmos2cml and cml2cmos keep their tails on vbn, about 17 mA, half the active power.
     - defeats the low-power state
     - Each of these blocks takes the oscillator enable through its own level shifter, a pass
       device on vbn and a pull-down, as the ring does. cml2cmos keeps a fifth of its level-shift
       reference in standby, because its shift nodes otherwise float to about 2 V across
       thin-oxide sinks. phase_acc's reset level comes from a divider 0.14 of vdd below vdd, so
       sel0 alone is high when the tails come back.
     - standby deck at every corner, both supply and temperature ends (the project's row
       standby_power, at most 8 mW); the start-up from the gated state is covered only by the div
       deck's own start, and the startup_select run is not built
   * - H2
     - At 2.625 V and 125 C the first-level tails hold vce above the npn13G2 card's 1.6 V in
       steady state (1.66 V in the ring's tails, 1.69 V in follower tails, 1.70 V in the
       counter's lower pairs).
     - erodes a reliability margin
     - A collector drop of rppd in every first-level tail of the ring, outbuf, phase_mux,
       fdmp_counter, phase_acc and retime (0.2 to 0.27 V), keeping at least 0.62 V vce at ss,
       2.375 V and -40 C.
     - ratings bench at both temperature and both supply ends of every corner (the project's rows
       ratings_hbt_vce and ratings_lv_* and ratings_hv_* against the kit's model cards; largest vce
       1.57 V at fast, -40 C and 2.625 V in the CI run of commit 3300a25)
   * - H3
     - Every lock-detector flop runs on refclk, so with refclk stopped the lock flag stays high
       while vctrl goes to the rail.
     - hides a failure from the link
     - Not mended yet.
     - ``signoff/pending`` (logic_lost_reference)
   * - H4
     - div.sp, osc.sp, model_isf.sp and model_latency.sp, and the ring runs that every band search
       uses, fed vbn from an ideal 200 uA into a diode, so the resistor corner never reached the
       band, retime and latency figures.
     - hides a corner
     - Every ring run takes vbn from the bias block at the corner: the osc, drift, model, pump,
       loop and preset benches from its operating point, the div and latency decks from a start-up
       run of the bias block with the chip's tails as load. At slow the div bench's search then
       finds the band for the tail current that the sequence runs on (it had picked vctrl for
       200 uA and run the ring 3.1% fast, which cost 30 ps of retime margin).
     - the same rows at every corner
   * - H5
     - At fast the lock band was 15, the last, and the slowest band counted 270 against the
       search's 258 +- 13.
     - breaks calibration just past the corner
     - Band law re-centred with the new tuning law: the search picks bands 3 or 4 at slow, 7 at
       tt and 11 to 13 at fast. The drawn ring will run slower, so the centring is judged again on the
       extracted ring.
     - osc bench (band_centring, both temperature ends) and drift bench (band_centring_supply,
       both supply ends), the chosen band's distance to either end of the bank, at least 1
   * - H6
     - The first slip is remembered until lock rises again, so two single slips any time apart
       raise a loss.
     - false loss of lock
     - Not mended yet.
     - ``signoff/pending`` (logic_slip_window)
   * - H7
     - The band and code overrides drive the pins during a recalibration, and a recalibration
       requested in standby turns the ring and outbuf on.
     - breaks recalibration
     - Not mended yet.
     - ``signoff/pending`` (logic_override_calibration)
   * - H8
     - At slow a code set at 125 C and run at -40 C gave 47.3 degrees, and Icp |Kvco| hot over
       cold was 0.69.
     - erodes margin below 50 degrees
     - The new ring's lock-point gain falls only 0.72 to 0.87 times from -40 to 125 C (it fell
       0.32 to 0.53 times), so the pump's translinear share went: its reference is now 65%
       PTAT and 35% Vbe/R, and the code grid is 112, 133, 157 and 178 uA at tt. A filter with
       C2 and C3 a third smaller was worked out with the model (pm at 2.5 MHz from 47.6 to 53.1
       degrees at slow, ref_spur about 6 dB worse) and kept in reserve.
     - model bench (the project's row pm_swap, at least 50 degrees) and drift bench
       (icp_kvco_drift)
   * - H9
     - The sequencer measures the gain from counts at vpreset - 0.25 V and + 0.25 V, but the top
       level had no preset_dn or preset_up port, so both counts would be taken at one voltage.
     - breaks calibration of the pump code
     - Cell preset_ref: with either bit set a buffer drives the preset target to vpreset less or
       more a tail unit's current through rppd, so the offset follows the bandgap through a
       resistor ratio; with neither bit it passes vpreset through a transmission gate and draws
       nothing. A switch on C1 lets the 0.5 V step settle within the sequencer's wait at slow.
     - preset bench at both temperature and supply ends of every corner (preset_offset_dn,
       preset_offset_up, 0.2 to 0.3 V) and preset_gain at both temperature ends (gain from the
       two levels within 10% of the ring's own)
   * - H10
     - The triangle's offset wraps for large steps, spreading with K below the floor pins K at
       the floor, and a K written as two halves is taken half done.
     - wrong spread at unusual settings
     - Not mended yet.
     - ``signoff/pending`` (logic_triangle_range)
   * - H11
     - The stretch row reads the spectrum with an average detector (18.7 dB); a peak detector
       with max hold reads about 16 dB mid-band and 9.5 dB near the triangle's upper turn.
     - the stretch figure depends on the detector
     - Not built yet; the row keeps the average figure.
     - ``signoff/pending`` (emi_peak_detector)
   * - H12
     - The drift row failed off the corners' supplies: at slow with vdd 2.5 V -297.9 mV, because
       the ring lost about 12% of frequency from -40 to 125 C at fixed vctrl while one band spans
       about 12% of the window hot.
     - breaks drift inside the specification's ranges
     - New tuning law (H13) whose sink current rises hot through a partly rhigh emitter
       resistor, so the ring at band 7 and 1.2 V drifts 2.6 to 2.7% over temperature. The drift
       still depends on the band (band 0 -8.2%, band 15 -0.1% at tt), because the loads'
       resistance falls hot while the transistors slow. Three attempts are recorded in
       ``doc/attempts``.
     - drift bench: drift, and the project's row drift_bracket (worse of the two bands that
       bracket the search target) at both supply ends of every corner; ``make drift-sweep`` over
       2.375 to 2.625 V (``doc/crossings.rst``)
   * - H13
     - The loads' gate drive was vctrl less a threshold, referred to ground, so the supply pushed
       the ring as hard as vctrl (0.79 GHz/V against a gain of 0.76 GHz/V).
     - supply noise at full gain
     - vctrl sets a current in a degenerated lv NMOS that a PMOS mirror subtracts from a fixed
       HBT sink. The difference runs in a diode-connected hv PMOS at vdd whose gate drive the
       loads copy, so their drive no longer follows vdd. The tail enable switch and the bank
       switches were widened, because their drops also moved with vdd, and a 68 kOhm resistor
       from vtune offsets the bank switches' remaining pull. The gain stays negative.
     - drift bench: the project's row supply_pushing, df/dvdd at vpreset over |Kvco| there, at
       both supply ends
   * - H14
     - The bias block's operating point does not converge at tt with vdd 2.45 V and 125 C.
     - no figure inside the ranges
     - Every operating point of a deck with the bias block or the ring comes from dynamic gmin
       stepping, because ngspice's plain Newton start does not converge for the npn13G2 away from
       27 C (not even for one device at 125 C with its self-heating off). The stepping lost its
       path after KLU reported singular matrices at nodes reached only through the kit's
       resistors and at device-internal nodes; 1 GOhm shunts on every node only moved the
       failures. Those decks now use the sparse solver: on the 244 operating points of the drift
       supply sweep it failed 1 (slow, 2.475 V, -40 C), where KLU failed 1 to 6 whatever the gmin
       steps or shunts. That point stays listed.
     - ``make drift-sweep`` (``doc/crossings.rst``) and the whole sign-off run;
       ``signoff/pending`` (bias_operating_point)
   * - H15
     - The drift bench measured only bands near each temperature's own choice, so at slow and
       2.45 V it stopped with "band 7 chosen at -40 C has no curve at 125 C".
     - no figure where the row is most at risk
     - The bench reads three bands at vpreset, fits the bank's law, measures the predicted
       brackets at both temperature ends, then finds the real brackets from those curves and
       measures any band still missing, up to three rounds.
     - drift bench and ``make drift-sweep``
   * - H16
     - Through the stock flow the logic misses setup at slow by 2.72 ns (K into the modulator's
       three chained adders in one fdiv cycle) and refclk paths into the sequencer by 0.27 ns.
     - breaks flow_setup
     - Not mended yet.
     - ``signoff/pending`` (logic_fdiv_timing, and the flow rows)
