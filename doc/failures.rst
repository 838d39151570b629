Design failures
===============

Each failure met while the loop was built, with its cause and fix. Figures come from the
development runs of the named bench or deck on the schematic, at the typical corner unless a corner
is named, and not from a CI run.

Ring and output buffer
----------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The gain came out positive with the tuning PMOS at twice the minimum length (band 15 rose
       from 4.53 to 4.82 GHz as vctrl rose).
     - The PMOS gate capacitance sits on the node while its channel conducts, and it falls as
       vctrl rises, which outweighed the loss of conductance.
     - Minimum length (0.4 um) with higher load resistors.
   * - The first cut (180 ohm, 2.2 mA a stage) ran at 4.3 to 8.6 GHz and band 0 tuned 1.6%.
     - The transistors' own delay dominated the stage delay.
     - 470 ohm loads, 1.2 mA a stage and a smaller bank.
   * - The gain at 2.97 GHz is -0.90 GHz/V against the -0.45 GHz/V design point. Not fixed.
     - The PMOS loads stop conducting near 1.75 V, so most of the tuning sits in 0.5 to 1.45 V,
       and 15% in the top band then needs twice the average slope mid-window.
     - Open. The pump code must follow the measured gain; the loop bandwidth rows wait for the
       model.
   * - Unbiased dummy loads left the dummy-only stage 0.8 to 1.2 ps fast.
     - An unbiased base presents less capacitance than a conducting follower.
     - Dummies are biased copies of each consumer's input stage.
   * - The ring bench stopped before the last crossing on the low bands, and the measure failed.
     - The stop time was set for the top bands.
     - The stop time is set for 1.4 GHz.
   * - The gain fell to near zero from 1.45 to 1.7 V at typical (tuning curves of the first
       loop), and at slow, 2.375 V and -40 C one load carried 0.3 uA at 1.7 V against 180 uA at
       0.7 V (DC run of one load with 0.25 V across it).
     - The hv PMOS loads leave strong inversion about 1.05 V below vdd, and near threshold the
       loss of channel capacitance offsets the loss of conductance.
     - An lv NMOS follower with an hv cascode drives the load gates about 0.45 V below vctrl. The
       gain at 0.7 and 1.7 V is now 0.72 to 1.28 of its mid-window value at typical.
   * - With 1 pF on the follower output a vctrl step down took over 10 ns to settle, a pole near
       6 MHz in the loop.
     - The follower can only pull up, and its 26 kOhm load discharged the capacitor.
     - No capacitor and a 10 kOhm load, so the gates settle in about 1.5 ns.
   * - A band step took 2.5 ns (bit 0) to tens of ns (bit 3) to reach the bank.
     - The level shifters' 0.3 um pull-ups charged every switch gate of a bit.
     - An hv inverter per bit, scaled with the bit, drives the switch and parking gates.
   * - Runs stepping vctrl sometimes stopped on a time step too small after "The temperature
       limiting function received NaN", at the same step with the old and the new ring.
     - The solver, on a 100 ps vctrl edge. Runs that complete repeat time points near the edge.
     - 200 ps edges, and the osc and drift decks write time with 15 digits.
   * - Even with 200 ps edges, a vctrl step at 16.5 ns stopped the osc run at slow and 125 C on a
       time step too small.
     - The corners of the pwl source at each step.
     - The osc and drift decks step vctrl with tanh edges of a behavioural bench source.
   * - The lv follower holds 1.37 V drain to source at fast, 2.625 V and -40 C with vctrl at
       0.7 V (1.24 V at typical and -40 C, 1.08 V at slow and 125 C). Not fixed.
     - The cascode gate sits at vdd, so the follower's drain moves with the supply while its
       source follows vctrl.
     - Open. A cascode gate that follows vctrl would hold the drop near 0.7 V.
   * - The lv tuning follower held 1.37 V drain to source at fast, -40 C and vctrl 0.7 V (1.20 to
       1.24 V at tt), above its 1.2 V rating. Not fixed in the ring yet.
     - The hv cascode's gate sits at vdd, so the lv drain stays one hv vgs below vdd while its
       source follows vctrl down to about 0.3 V.
     - Open. The cascode's gate following vctrl through an hv PMOS source follower leaves at most
       0.91 V across the lv device in the window, with the osc rows met (``doc/attempts``,
       attempt 1); the other benches have not run with it.

Prescaler
---------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The FDMP output stuck high and the accumulator stopped clocking when the terminal count
       came 10 ps earlier.
     - Phase 7 sampled the terminal count with about 5 ps of margin.
     - The terminal-count buffer delay was centred in the window.
   * - The window moved about 12 ps between pulse and sine phase inputs.
     - The sampling instant depends on the edge shape of the selected phase.
     - Centred on sine inputs, then checked with the transistor ring.
   * - A step from phase 7 with MC low gave 2.25 instead of 3.25 ring periods.
     - The carry came from slow register slaves through three counter gates.
     - Faster registers on their own clock followers for r0, r6 and r7, and the carry enters two
       gates from the B flop.
   * - The counter stuck at a count of 3 during hold.
     - A slowed flop broke its one-cycle loop.
     - The flop was restored, and its current recovered by sharing the MC sample followers.
   * - Hold release took 430 ps to reach the CML reset.
     - Weak output inverters in the hold level shifter.
     - Stronger inverters, 50 ps fall.
   * - At slow and 125 C phase 0 is sampled one ring period late (periods of 1.875 and 3.875).
       Not fixed.
     - The sampling instants spread about 39 ps across the corners, wider than the 37 ps the
       window allows, so no fixed terminal-count delay fits slow and fast.
     - Open: a corner-tracking terminal-count delay or a later-clocked counter pipeline.
   * - The one-flop retiming above, whose window is one phase step wide at every corner.
     - A terminal count sampled directly by all eight phases must rise between the phase 7 edge
       that precedes the window and the phase 0 edge that opens it.
     - Two-step retiming. Phases 0 to 3 take a copy of the terminal count that changes with the
       state on the ph6 rise, phases 4 to 7 take that copy re-latched on the ph2 rise, and the
       half select picks between them while both are high. Every phase then samples two to five
       steps after its data changed, and the FDMP edge keeps its timing.
   * - With the re-latch built on the state flop itself, phase 0 kept 19 ps of margin at typical
       and 2 ps at slow and 125 C, where six of the ten cycles still missed.
     - The state flop switches about 64 ps after the ph6 rise under its fanout of five bases a
       side, and the select stage adds a gate, so the terminal count reached the FDMP flop 2.1
       steps after the ph6 rise while phase 0 samples it 2.8 steps after.
     - A second slave on the state master drives only the select stage and the re-latch, and
       both copies and the select stage run at 0.4 mA into 1 kohm. Phase 0 then has 67, 60 and
       71 ps of margin at typical, slow and fast.
   * - The slow run counted nine cycles and scored the tenth as missing, with every FDMP period
       right.
     - The ring in the div deck ran 2.2% below the vctrl estimate made on the ring with dummy
       loads, so the last fdiv edge came after the stop time.
     - The stop time allows a ring 4% slow. A later ring ran 2.5% below its estimate there.
   * - The div bench took 783 CPU s at typical and 859 to 995 at fast against its 660, after the
       two-step retiming (656 at slow). Not fixed.
     - The run sits at the 50-step cap (15,350 time points) with 4.5 Newton iterations a point at
       typical, 4.0 at slow and 6.3 at fast, through hold as well as the sequence, and each
       iteration loads about 8 ms of devices (about 510 HBTs and 310 lv MOS, 270 of them in the
       CMOS counters). The ring deck alone takes 4.0 iterations a point at typical and 5.4 at
       fast. On a 15 ns run at fast, looser abstol and vntol, reltol 2e-3, bypass, gear, the
       default trtol for the XSPICE stimulus and a stimulus without XSPICE each moved the
       iteration count by less than 3%.
     - Open. The prescaler has no parallel devices left to merge. The levers left are fewer
       devices in the CMOS counters and fewer iterations in the ring at fast.

CMOS counters, PFD and level converters
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - A PMOS mirror comparator after a 0.57 V level shift in cml2cmos never switched.
     - 0.49 V of gate drive on an lv PMOS with a 0.45 to 0.5 V threshold.
     - An NMOS pair on vbn tails with resistor loads.
   * - cml2cmos stuck high after the first edges when driven by the retime flop.
     - Its speed-up capacitors across the level-shift resistors did not settle within a pulse, so
       the shifted level drifted with the duty cycle onto the inverter's trip point.
     - A DC-accurate level shift (see the cell's comments).
   * - cmos2cml with an hv NMOS pair had too little gate drive and saturated the HBT tails.
     - 1.2 V gate drive on thick-oxide devices.
     - An lv pair with hv cascodes.
   * - cmos2cml's cascode gate at 0.72 vdd left 1.36 V on an off lv drain.
     - The cascode gate was set too high.
     - Gate at 0.62 vdd with 24 um cascodes.
   * - Releasing hold while fdmp_cmos was high gave an fdiv edge at release (a first cycle of
       7.27 periods).
     - The clear did not reach the first stages of the last counter flop.
     - The clear acts on all three stages.
   * - MC reached the prescaler one FDMP period late, so a low-MC period moved across the cycle
       boundary wherever S = 8 met another S.
     - tspc_div set MC after edge e to the value of the period that starts at e, while the
       prescaler samples it at e.
     - MC is decoded one state ahead and S is loaded earlier in the cycle.
   * - With hold released 0.16 ns before an FDMP edge at S = 1, the second period of the first
       cycle took the wrong MC.
     - The swallow register's second latch was closed during hold, so it took S only at release,
       too late for the decode.
     - Both latches are open during hold, so the decode has settled when hold falls.
   * - cml2cmos with resistor loads on its NMOS pair had a 290 to 490 ps fall delay.
     - The pair's low level could not fall below its tail, which left it near the inverter's trip
       point.
     - A PMOS mirror load, swinging nearly rail to rail, and a light first buffer.
   * - The div bench counted 2 errors at typical (23.858 for 26.0 and 23.273 for 23.375).
     - The first cycle after hold carries the prescaler's start-up (periods of 1.9 and 2.75),
       and the ring's self-heating still moved its period by about 1.5% in the first 10 ns while
       the ratio was taken against one mean period.
     - The cycle that starts at release runs at S = 4 and is not counted, hold lasts 6 ns, and
       each cycle is measured against the ring period inside it. The div bench run at typical
       then counted 0 errors.
   * - The PFD's reset pulse was 600 ps with three long-channel inverters.
     - About 40 ps a stage, with long channels far slower.
     - A single inverter in the reset path, 227 ps.

Pump, filter and bias
---------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The bandgap slope came out +0.8 mV/K.
     - It was sized for -1.8 mV/K of Vbe, and this kit's HBT gives about -1.0 mV/K at 25 uA.
     - The resistor ratio was re-sized from simulation. The bandgap sits at 1.04 V.
   * - vpreset reached only -1.6 mV/K.
     - Gain on Vbe plus a PTAT term could not reach the slope at 1.2 V.
     - A 5 uA PTAT current is subtracted at the amplifier's feedback node.
   * - The window comparator's bias HBT saturated and drew 95 uA.
     - A small PMOS diode above it.
     - A wider PMOS and a 38 kohm emitter resistor, 8 uA.
   * - A one-sided pump pulse moved the replica node 0.1 V and cut the up charge at 0.7 V to
       95 fC.
     - 1 pF on the replica with a 25 uA buffer.
     - 5 pF with a 50 uA buffer.
   * - The steering switches overlapped by 0.4 to 0.5 ns.
     - Both shifter nodes drove them.
     - Both gates from one node, in the same order for up and dn.
   * - The pump gave almost no charge for the PFD's 215 to 230 ps pulses, so the settling run
       rested in a dead zone.
     - Its 1.2 V to 2.5 V level shifters stretched and blunted short pulses.
     - Faster level shifting (see the cell's comments).
   * - vbn lost 13% of its current to the tail base currents.
     - A bare diode-connected reference fed 195 uA to about 180 units.
     - A base-current helper on vbn.
   * - The code grid of 100 to 250 uA put the typical loop near 4 MHz, and a grid re-centred
       on the -0.99 GHz/V gain at vpreset (57.8 to 93.3 uA) gave 2.16 MHz at tt with the code
       that the pick chose.
     - The ring's gain was twice the plan's -0.45 GHz/V, and at the tt lock point (band 7,
       1.285 V) it was -0.90 GHz/V, not the -0.99 GHz/V measured at vpreset. The ring's
       tuning follower then moved the lock-point gain to -0.64 GHz/V.
     - Grid of 92.0, 109.7, 129.0 and 146.6 uA at tt, centred on the lock-point gain of the
       present ring (-0.64 GHz/V, band 10 at 1.266 V) with the whole filter impedance, the
       R3 C3 branch included. R1 and C1 are unchanged.
   * - Three of thirty mismatch runs of the pump bench found no operating point, and the bias
       block's tt voltages given as a start to every run then failed the nominal slow run.
     - The bias block's operating point from zero fails for some mismatch draws.
     - The bench repeats a run that finds no operating point, with the tt voltages as the start.
   * - Under mismatch the pump's idle output current reaches about 3 uA (up to 26 fC a
       reference cycle), so the loop needs up to 210 ps of static phase offset and the spur
       rises from -70 dBc to -53 dBc.
     - The source is always on and the dn sink cancels it while dn is low, so a mismatch
       between source and sink flows for the whole cycle.
     - Open. The spur stays 18 dB inside the specification's limit.
   * - With a PTAT pump, Icp |Kvco| at the hot lock point over its value at the cold one (one
       band and code) came out 0.65 at tt, 0.70 at slow and 0.92 at fast, against 0.8 to 1.25,
       and a code set at -40 C gave 1.28 MHz at 125 C at tt.
     - The ring's gain at the lock point falls 2.6 (tt), 2.4 (slow) and 1.9 (fast) times from
       -40 to 125 C (band 10 at tt goes from -0.90 GHz/V at 1.35 V to -0.34 GHz/V at 0.89 V),
       while a PTAT current rises only 1.70 times. With the ring's earlier tuning, loads driven
       by vctrl directly, the gain fell only as T^-0.25 to T^-0.95 at a fixed band and vctrl,
       and a current flatter than PTAT would have served.
     - 30% of Icp comes from an HBT translinear loop that gives iptat squared over a Vbe over R
       current, so Icp rises 2.2 times from -40 to 125 C. The ratio is now 0.83 at tt, 0.88 at
       slow and 1.19 at fast, and a code set at one end gives 1.47 to 2.57 MHz at the other.

Loop
----

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The operating point of the whole chip does not converge (direct Newton, gmin and source
       stepping all fail, with rshunt, with a nodeset of every node and with more gmin steps).
     - The loop filter has no DC path with the pump idle, the TSPC nodes float with the clock
       high, and the CML latches sit metastable with the prescaler attached. Each group of
       blocks converges alone.
     - Open for the operating point. The ten-cycle run now starts without one, from a held
       state (see Ten-cycle loop run).
   * - A transient with uic from the group operating points fails at its first time point,
       blaming an HBT of the bias.
     - The self-heating VBIC model's internal nodes start at 0 V under uic, which no .ic can
       reach, and the temperature goes to NaN.
     - The power-up presets no HBT node, and the ten-cycle run starts from a held state (see
       Ten-cycle loop run).
   * - The settling run's figure reads 13 to 25 ppm low while its fdiv edges hold lock to 2 to
       4 ppm.
     - The behavioural oscillator integrates the ring frequency over the ratio in use, and the
       integration is off by that much across ratio steps.
     - The cause given here was wrong (see Settling run). lock_ppm is now the slope of the PFD
       phase error.
   * - With the pump at 150 uA the settling run rang and read -17 ppm after 3 us.
     - The ring's gain is twice the design point, so the loop ran near 4 MHz.
     - The bench chooses the pump code from the measured gain, as the sequencer will (code 00),
       and runs 5 us.
   * - ngspice's average measure rounded 2.97 GHz to 7 digits (3.4 ppm).
     - The measure prints 7 significant digits.
     - The settling run averages a node that already holds the error in ppm.
   * - A measure with its window reversed returned 0 without an error.
     - ngspice does not check from against to.
     - The settling run checks its window and that the samples reach the stop time.
   * - The loop bench took 2318 to 2777 CPU s a corner against its budget of 1200 s. After the
       changes in the last column it took 1813, 1826 and 2101 s (typical, slow, fast) with a
       3 us settling run (ten-cycle run 1052, 1001 and 1285 s, held run 223, 224 and 163 s,
       settling run 460, 515 and 562 s, ring runs 67, 73 and 82 s). Not fixed.
     - The ten-cycle run's 15,600 time points at 6.7 ps take about 4.6 Newton iterations each, at
       about 14 ms an iteration over 9,714 equations, and each run that starts from the held
       state spends about 120 s in its operating point.
     - Open. The loop run steps at 6.7 ps (50 steps a ring cycle), the held run lasts 8 ns
       instead of 12, and both operating points skip direct Newton. The settling run went back
       to 3.5 us (row below). What remains is the device count of the prescaler cells and the
       second operating point.
   * - After a held run of 5 ns the loop run at fast and -40 C stopped at its first time point
       (time step too small at the tail HBT of cmos2cml) at 6.7, 5.7 and 4.7 ps.
     - Not examined. After held runs of 8 and 12 ns the same loop run started.
     - The held run lasts 8 ns.
   * - The operating point of a run from the held state took 175 to 186 CPU s (256 iterations),
       while a transient iteration of the same circuit costs about 14 ms.
     - Direct Newton fails on the held state before dynamic gmin stepping takes over, and an
       operating-point iteration with about 2,100 nodes held costs about 0.7 s. Not examined
       further.
     - noopiter, so the operating point goes straight to gmin stepping (115 to 123 s, 155
       iterations).
   * - ngspice's stop and resume, used to write the ten-cycle waveform at 53 ns so that the
       settling run could start beside the rest of the run with the measured latency, ended the
       run at the resume point (too many iterations, then a time step too small at the tail HBT
       of cmos2cml).
     - Not examined. The resumed analysis is set up again, and ngspice repeats its XSPICE and
       temperature notes there.
     - The settling run follows the ten-cycle run, which gives it the latency.
   * - A loop run at 6.7 ps stopped with a time step too small before 53 ns once at typical, and
       its log was overwritten by the repeat at 5.7 ps, which ran.
     - The self-heating NaN (see Ten-cycle loop run), not confirmed from the lost log.
     - The log of a run that stops is kept under the step it used. Later loop runs at 6.7 ps ran
       at every corner.
   * - The settling run read 10.4 ppm over the microsecond ending at 2.5 us at typical (with the
       earlier pump's code 0).
     - The slow tail after the step from vpreset (see Settling run).
     - A 3 us run read 5.6 and 2.8 ppm at typical and fast, but 10.3 ppm at slow, where the
       ring's gain at vpreset is now -0.32 GHz/V and the mean phase error still rose from 54 to
       76 ps between 1.5 and 3 us. The run stops at 3.5 us again, which was not rerun on the
       present cells.
   * - At slow and 125 C every counted cycle of the ten-cycle run measured 24.00 ring periods
       whatever S (24.5 to 25.25 expected), so fdiv ran 2.4 ns ahead after ten cycles and the
       sign came out -1.
     - Not examined here. A fixed 24.0 is eight FDMP periods of 3.0, so the phase step did not
       act. The prescaler's cells were being changed while the run was made.
     - None in the loop bench. A later run with the prescaler's cells as since changed counted no
       wrong cycle, with sign +1.

Ring and divider benches
------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The ring run spent about 4 of its 24 CPU s in the operating point, where dynamic gmin
       stepping failed before true gmin stepping converged.
     - The .ic that kicked the ring held ph0 and ph4 apart through the operating point.
     - The operating point is taken balanced, where it converges directly, and a 40 ps charge
       kick between ph4 and ph0 starts the ring.
   * - Bands and vctrl stepped inside one ring transient read wrong: 4 ns after a step from band 3
       to band 12 the ring ran at 4.6 GHz, above both bands, and after a vctrl step of 1 V it
       drifted 0.1% a ns.
     - The old bits let go at once, but the band level shifters' weak cross pairs take more than
       4 ns to turn the new bits on, the 0.3 um PMOS that parks each off plate is slow, and the HBT
       self-heating follows the load current with about 5 ns.
     - Each frequency is one short run from its own operating point. The stepped deck waits 4 ns
       a step and is not used for band or tuning figures.
   * - The ring frequency at 50 steps a cycle reads 0.17% above the small-step limit (band 7 at
       1.285 V: 2.9700 GHz at 6.7 ps, 2.9660 at 3.4 ps, 2.9652 at 2 ps).
     - The trapezoidal rule's phase error, which falls as the square of the step.
     - None. Every 50-step figure shares the bias, so the lock vctrl reads about 5 mV high and the
       gain is unchanged. The div bench counts against the ring period of its own run.
   * - Div runs at 50 steps a ring cycle stopped with a time step too small in the tail HBT of
       cmos2cml, at 3.4 to 6.6 ns into the run (in hold or just after release), in nine of
       eighteen runs that differed in hold, vctrl, step or solver options, after the self-heating
       model reported a NaN. Not fixed.
     - Not found. The point moves with the step and the run's parameters, and a deck with gear,
       without KLU, with gmin at 10 pS, with rshunt or with a wider cmos2cml pair still stopped.
       That tail sits in saturation (collector 0.35 to 0.39 V, base 0.95 V) at typical.
     - Open. The div bench repeats such a run at 0.95 and then 0.9 of the step.
   * - The cmos2cml tail saturated fully (collector 0.04 V) through the whole hold, and the run
       stopped there once.
     - Its cascode divider, 60 kohm on a 150 fF cap_cmim, takes about 10 ns to charge from a cold
       start.
     - The div deck presets the cascode node and the capacitor's internal node.
   * - With hold shortened from 6 to 3 ns the one-hot select was lost at slow and 125 C: every
       select went low after release and every FDMP period came out 3.0 ring periods.
     - Not found; the reset reaches the select registers about 0.6 ns after hold falls while FDMP
       edges still run, and the outcome depends on that timing.
     - Hold stays at 6 ns, where the selects run. A restart hazard for the wake run.

Bias start-up
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - vbn reached 0.98 V only 158 ns after a 2 ns supply ramp at typical.
     - Three slow stages in series: the core's kick gate charged by a pull-up under 1 uA (core
       at 25 ns), the V/R amplifier's tail slewing about 2 pF on vrg by 1 V, then the 200 uA
       reference charging the 5 pF on vbc.
     - A kick on each of pg, vrg and vbc. vbn is within 2% at 20, 40 and 30 ns (typical, slow,
       fast) with the tails of the chip on vbn.
   * - With the kicks released by detectors on nb and vth_hi, pg fell 0.14 V below its final value
       and vr overshot to 1.7 V, and the core then took 40 ns more to settle.
     - Those nodes respond only once the current is well past its final value, and the core
       relaxes with a time constant of about 20 ns.
     - Each kick is released by a small mirror of the current it starts and limited by a
       resistor, and the slow detectors only hold it off afterwards.
   * - The tail reference HBT had 1.59 V vce at typical and 1.69 V at fast, against 1.6 V in the
       model card. The follower had 1.54 V at fast.
     - vbc sits one vbe above vbn.
     - 1.5 kohm in the reference collector and one vbe in the follower's collector. vbn moved
       by 1 mV at each corner.
   * - During start-up vce rises above 1.6 V while the transistor conducts: the core pair during
       the supply ramp (2.4 V at up to 21 uA at fast), the window comparator's bias HBT as vbn
       rises (2.5 V at a few uA), the follower (1.8 V). Not fixed.
     - The collectors sit near vdd before their currents flow.
     - Open. A vbe in the window comparator's collector cut the transient to 1.9 V but left
       0.40 V vce settled at slow, at the bottom of the model's range, and was taken out. hv NMOS
       cascodes on the core pair's and the comparator's collectors, a clamp that keeps the
       follower's diode conducting and a vbe off the tail reference's collector gave 1.28, 1.29
       and 1.32 V in the bias_startup deck (``doc/attempts``, attempt 2), but in the CI run of
       21 December 2026 on commit db21b81 the drift bench's operating point of ring, bias and
       pump at tt and 125 C then failed (time step too small at the core's xq1), so the change
       was reverted.
   * - With a cascode on the core pair whose gate sat on two vbe, the pair had 0.31 V vce settled
       at slow.
     - Two vbe fall faster with temperature than the cascode's vgs.
     - A gate from a replica NMOS at the same current density, a 12 kohm resistor and one vbe
       (attempt 2, not in the design).
   * - The tail reference HBT had 1.66 V vce at 9.6 uA during start-up at fast, hidden behind the
       larger figures of the core pair. Not fixed.
     - vbc is driven up ahead of vbn, and the 1.5 kohm collector resistor drops nothing at that
       current.
     - Open. One vbe (an HBT diode) from vbc in place of the resistor (attempt 2).
   * - Whole-chip power-ups with uic stopped with a time step too small after the self-heating
       model reported a NaN, naming the window comparator's bias HBT: at 151 ns with the old
       bias, and with the new one at 15.9, 18.3 and 79.6 ns with step limits of 20, 10 and 5 ps,
       the last with the ring running and vbn settled. Not fixed.
     - The solver. The run names the first HBT in ngspice's list, which is the last npn13G2 of
       the netlist: with the window comparator moved first, the run stopped at the same
       151.07 ns naming the cmos2cml tail. That HBT sat at 0.71 V vbe, 1.67 V vce and 0.03 K
       rise. The bias and the ring alone stop the same way at 28 ns with a 20 ps step limit and
       run through 40 ns at 10 and 5 ps. Gear, reltol 1e-4, itl4 100, trtol 1 and KLU do not
       help, and with self-heating off the run still stops, without the NaN.
     - Open. A smaller step limit only moves the stop later.

Settling run
------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The lock figure, the mean ring frequency over the last microsecond against 24.75 times
       120 MHz, read 14.1 ppm at typical, 1.4 ppm at slow and 33.8 ppm at fast, while the PFD
       phase error over the same microsecond had a least-squares slope of 0.95, 0.15 and 4.9 ppm.
     - A fixed window's mean frequency takes in the modulator's phase at the window's two ends,
       which moves it by tens of ppm. The behavioural oscillator was not at fault, so the Loop
       row above that blames its integration names the wrong cause.
     - lock_ppm is the least-squares slope of the PFD phase error over the last microsecond, and
       the deck has no ppm node.
   * - The settling time read the end of the run although the loop had settled.
     - The modulator moves an 8-cycle mean of the phase error by about 20 ps, the width of the
       settling band.
     - The mean is taken over 16 cycles, which the modulator moves by about 8 ps.
   * - Started at vpreset, the loop read a slope of 11 to 19 ppm over the microsecond ending at
       2.5 us, although its phase error was inside 20 ps from 1.4 to 1.5 us.
     - The 3% frequency step from vpreset to the lock point leaves a slow tail from the filter's
       zero, and a slope taken on that tail is large while its phase error is small. The slope
       fell to the loop's own spread (about 3 ppm rms) only in windows ending after about 3 us.
     - The run still starts at vpreset, 1.5 ns off in phase, and stops at 3.5 us. A 4 us run at
       typical read 0.5 ppm over the microsecond ending at 3.5 us.
   * - The settling run took 950 to 980 CPU s for 5 us.
     - The PFD and pump edges set the time step (about 175 time points a reference cycle), so the
       step limit was not what it cost, and the run was twice as long as the figure needs.
     - reltol 2e-3 and a 2 ns step limit (253 CPU s for 2.5 us at typical), and a run no longer
       than the lock figure needs. Its phase errors stay within 5.3 ps of a run at reltol 1e-4
       with a 0.25 ns step limit.
   * - The first comparison of the ratio step at tt gave freq_step_err_pct = 54%, with the
       model's modulator ripple in antiphase with the run's.
     - The swallow count was read at each fdiv edge, but the load flops' outputs move 1 ns after
       the divider edge (the XSPICE default output delay), later than the 0.3 to 0.6 ns latency,
       so every count was read one division early.
     - Each count is read half a reference period after its fdiv edge, which the division ratios
       measured from the ring's phase confirm. A test builds a run folder from the model with
       and without a one-division skew (13.2% at tt in the CI run of 21 December 2026).

Ten-cycle loop run
------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - A power-up with uic stopped at its first time point, with a NaN in the self-heating HBT
       model, whenever a node at an HBT was preset (the bias block at its operating point, or a
       kick on ph0 and ph4).
     - The VBIC model's internal nodes start at 0 V under uic, and no .ic reaches them, because
       ngspice lower-cases the .ic line while their names carry capitals (collCI).
     - The power-up presets no HBT node and ramps both supplies from 0 V over 2 ns. The bias
       and the kick go into the held state instead.
   * - Every transient in which vbn rose freely through the tails' switch-on stopped with the
       self-heating model's NaN: in the power-up at 148, 120 and 181 ns (typical, fast, slow),
       and after a held operating point at 60, 140 or 147 ns, at steps from 100 ps down to
       6.7 ps, with trap or gear, rshunt, gmin of 1 nS or itl4 of 100. Not fixed.
     - The solver (see Bias start-up). The bias block and the ring alone do it.
     - Open. The ring starts in a run with vbn held at the bias block's operating point by a
       bench source, and the loop run starts from that run's end without the source.
   * - With the bias nodes set to their operating point in the held state and vbn free, the run
       stopped with the NaN 1.7 ns after the start.
     - The tails then switch on at once against collector and emitter nodes that still hold
       their unbiased voltages.
     - vbn is held by the bench source while the ring starts (row above).
   * - The held-bias run stopped with the NaN at 1.2 ns with a 5 ps step and at 3.2 ns with
       6.7 ps, and ran its 12 ns at 4 ps.
     - As above; the point moves with the step.
     - 4 ps steps, and a run that stops with a time step too small is repeated at 0.9 and then
       0.8 of the step.
   * - With the pfd held, the pump sank about 30 uA at the start of the loop run, and vctrl fell
       170 mV in 20 ns.
     - The pump's replica loop (two 5 pF nodes) had not settled in the 12 ns held run.
     - The held state takes the bias block's and the pump's nodes from their joint operating
       point with the pfd held and vcp at the lock voltage.
   * - KLU refused the held state (it cannot create a new matrix element for an .ic).
     - A node between kit resistors alone (the bias block's resistor strings, the ring's load
       taps) has no diagonal element under KLU.
     - Those nodes take no .ic. The run finds them by flattening the netlist.
   * - The filter lost 37 mV (2.7 pC) over a 150 ns power-up with the pump enabled and the pfd
       held.
     - Not examined.
     - The held state sets every filter capacitor's node at the lock voltage.
   * - A reference placed from the release time could not hold a preset error of a few hundred
       picoseconds.
     - The first fdiv edge after hold comes at the first FDMP edge, anywhere within an FDMP
       period (about 1 ns).
     - An fdiv edge starts a gated digital oscillator that places the reference.
   * - With the reference started by the first fdiv edge after hold, the preset error came out
       16 ps at typical instead of 400 ps.
     - The first cycle after hold ran 23.23, 24.25 and 23.25 ring periods (typical, slow, fast)
       instead of 24.5, as the prescaler restarts.
     - The second fdiv edge starts the reference, and the restart cycle is not counted.
   * - At slow and 125 C the ten-cycle run counted 6 wrong cycles of 10: the first three
       counted cycles came out 3, 2 and 1 ring periods long (28.26 for 25.25, 26.51 for 24.5,
       25.89 for 24.875), and three later ones short by one step of S (0.37 to 0.39). The
       phase error rose to 2.3 ns and came back to 10 ps by the tenth cycle. Not fixed.
     - Not examined here. Whole-period errors are those of the prescaler's retiming window at
       slow (design review F2), and the short cycles point at the swallow count's load.
     - Open, with the prescaler and the counters.

Phase-domain model
------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The model bench put the typical loop at 1.80 MHz with code 1 (69.1 uA) in band 7, and at
       1.86 MHz with code 3 (101 uA) in band 10 once the ring changed, both below the 1.9 MHz
       edge of bw_typ.
     - The code grid aimed Icp |Kvco| at a gain seen at vpreset, but the loop runs at the gain of
       its lock point, and the sequencer's own reading from vpreset - 0.25 V to vpreset + 0.25 V
       differs from both (-0.93, -0.99 and -0.90 GHz/V in band 7). In band 10 the gain is
       -0.64 GHz/V and even the top code fell short.
     - The pump's code grid was re-centred (code 1 is now 109.5 uA), which gives 2.00 MHz.
   * - With that earlier grid, a code set at -40 C and run at 125 C gave 0.98 MHz at typical in
       band 10, against 1.4 MHz (design review G2).
     - The sequencer reads -0.84 GHz/V cold and -0.38 GHz/V hot in the same band, a ratio of
       2.2, while the pump current rose only about 1.35 times from -40 to 125 C.
     - The pump current now rises faster with temperature (code 0 set cold gives 153 uA hot), so
       the case runs at 1.57 MHz.

Bench measures and cost
-----------------------

Development runs of 21 December 2026 on the schematic, on a shared 8-core machine.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The bias start-up deck read 1.30 V as the largest vce of a conducting HBT at slow, and
       1.27 V at the hot_fast crossing, while the PTAT core's q2 and the window comparator's qb
       rose to 2.16 to 2.25 V there.
     - The deck took an HBT as conducting while its vbe exceeded 0.65 V. At 125 C a vbe of
       0.6 V already carries several microamperes (8.9 uA at 0.6 V in one npn13G2).
     - Conduction is now a collector current above 1 uA, read from each HBT. The row reads 2.34,
       2.18 and 2.47 V at tt, slow and fast and stays open.
   * - The osc and drift benches printed two to three times the CPU they used (osc 1004 CPU s at
       tt and -40 C in the CI run of commit 3300a25, 414 s when read once).
     - Each run's CPU was the change of the process's children CPU around that run, and the
       benches run two simulations at once, so a run of the other thread that ended inside the
       window was counted again.
     - The process's children CPU is read once for the bench (by stage in the drift bench); a
       test runs two overlapping children and checks that the once-read figure is their sum.
   * - At slow and 125 C a band change inside one ring transient took up to 2.6 ns to settle, and
       bands 14 and 15 were still 0.36% off 2.66 ns after it. The osc bench read each band's
       first point 1.5 to 3.0 ns after the change, so gain_flatness_low read 0.62 where settled
       points give 0.65.
     - The band bits' level shifters are slow at that corner.
     - The osc bench gives a band change 0.5 ns more settling. The drift bench keeps its 1.5 ns.
   * - The osc bench's fixed band law under-predicted the frequencies at 125 C by 6 to 8%, and
       at fast and 125 C two groups of bands were run again.
     - One law served both temperature ends.
     - Two pilot bands (0 and 8) give each run its own law.
   * - The drift bench's curve runs cost 2.6 ms a Newton iteration, twice the ring's own.
     - The bias block and pump ran through the whole transient, though they are read once.
     - One operating point of ring, bias and pump at each temperature gives vpreset, the pump
       current, the thresholds and vbn, and the transients hold vbn and vpreset as sources
       (values within 2.4e-5 of the old readings, frequencies within 200 ppm).
   * - Stepping the band inside one pump-bench ring transient read 7% low 2.5 ns after the step
       (2.667 against 2.882 GHz at tt, band 4 to 11).
     - The bank's gate drivers were still settling.
     - Each band of the pump bench's ring runs starts from its own operating point (about 0.4 CPU s).
   * - The model's latency ran from the multiplexer edge to fdiv (416 ps at tt), while its delay
       td stands for the selected ring phase to the pump current.
     - The pfd and the pump's turn-on were left out.
     - Both parts are measured in the model bench at the corner: 1048, 1402 and 835 ps at tt,
       slow and fast, which costs 0.4 to 0.6 degrees of phase margin (50.4 at slow).
   * - The model bench's temperature-end cases overstated the gain at the lock point (-0.893
       against -0.848 GHz/V at -40 C, -0.339 against -0.355 at 125 C).
     - A chord to the nearer preset point, up to 0.25 V long, on a curved tuning law.
     - A parabola through three runs, which agrees within 0.2% with a 0.1 V chord at the lock
       point at tt.
   * - Raising the share of the ring loads that falls with temperature (attempt at
       icp_kvco_drift) pushed the lowest band at fast and 125 C from 2.636 to 2.941 GHz, over
       band_low's 2.8 GHz.
     - That resistor varies 25% between corners against rppd's 10%.
     - Not adopted; doc/attempts records the three attempts.
   * - The pump bench found no operating point at the hot_fast crossing (ff, bcs, 2.375 V,
       125 C; band 13, 1.267 V, code 2), neither from zero nor from the typical hint.
     - Direct Newton never converges on the pump deck, so its operating point comes from dynamic
       gmin stepping, and the HBTs' self-heating bends that path. The default steps lost it at 13
       of 60 codes and lock voltages there; with self-heating off in a scratch copy all 13
       converged. A nodeset cannot help, because gmin stepping starts from zero.
     - A third start that divides gmin by 2 a step, tried after the other two. It passed all 60
       points at hot_fast but loses 4 of 16 at tt, so it is a retry and not the default.
   * - The ten-cycle run's two operating points cost 79 and 93 CPU s at tt, about 0.6 s an
       iteration against 9 ms a transient iteration.
     - ngspice scans the whole 10,127-equation matrix for every node given an initial condition,
       on every iteration, and 2,170 nodes had one.
     - The HBT substrate nodes and the resistors' thermal nodes take no initial condition. The
       HBT thermal nodes keep theirs: without them the held run's operating point at fast ended
       in NaN on every node after 4,645 iterations.
   * - A loop run started with ``uic`` from the held state stopped at its first time point with
       the self-heating NaN in the bias block's xq1.
     - The device models' internal nodes cannot take an initial condition and start at 0 V.
     - Not adopted; the loop run keeps its operating point on the held state.
   * - The drift bench's supply_pushing read 0.0265 at tt and -40 C on either solver, 0.0201 with a
       step 3 ppm longer and 0.0366 at half the step; with a 4 ns hold it read 0.0143 over the
       last 1 ns and 0.0350 over the last 3 ns.
     - The push runs' frequency after the 50 mV supply step is read in a 1 ns window while the
       ring is still moving, and the step itself moves the frequency by only 200 to 600 ppm.
     - Open (signoff/pending, supply_pushing_resolution): slow at 2.375 V reads 0.0898 against
       0.1, inside the figure's spread.
   * - Run on KLU from the sparse solver's operating point, the osc and drift transients stopped
       with "KLU mode cannot create a new element" where a ``.nodeset`` or ``.ic`` named a node
       reached only through the kit's resistors (xring.et1, xring.lhph0 to lhph7).
     - KLU holds no diagonal element for such a node.
     - Those nodes are found from the netlist and left free. Every other node of the operating
       point is held with ``.ic``; a ``.nodeset`` alone still fell into gmin stepping with a
       singular matrix at tt and 125 C, because nodesets are released after the first
       iterations. KLU then gives the same time points, iterations and frequencies as the sparse
       solver and halves the factor and solve time.
   * - The div bench's sequence run at 10 ps stopped with a time step too small before 3.6 ns at
       fast (at 9 and 10 ps) and at tt above 10 ps, after "The temperature limiting function
       received NaN", reported at cmos2cml's tail HBT.
     - Not found. With that HBT's self-heating off the run stopped at the same time point on the
       next HBT, so the NaN enters the whole solution there. Gear, itl4 of 6, the sparse solver,
       a 2 ns supply ramp, a held cascode bias and gmin of 0.1 nS did not help.
     - The sequence run takes 10 ps first and repeats at 50 steps a cycle where it stops, which
       at fast costs the stopped attempt. Against a 4 ps run at tt the 10 ps run reads the ring
       0.18% fast and the margins up to 1.2 ps low.
   * - The loop bench's held run (8 ns at a 4 ps step, 217 to 235 CPU s) and the loop run each
       spent 30 to 125 CPU s in an operating point from a held state.
     - The ring start and the loop were two runs.
     - One run holds vbn through a bench switch for 8 ns and then frees it, at a 10 ps step
       limit. Against a 3.35 ps run at tt the latency reads 0.49 ps high and every cycle ratio
       lies within 0.003 ring periods; at fast the ring runs about 0.3% fast and fdiv is about
       240 ps early after ten cycles, with the count and the sign unchanged.

Ring tuning law, standby and preset
-----------------------------------

Development runs of 21 December 2026 on the schematic, from the osc, drift, div, ratings, standby,
preset and model benches and scratch decks of the ring with its loads.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The supply pushed the ring by 0.23 GHz/V through its tails (tt, 125 C).
     - The 2u tail enable switch dropped a voltage that moved with vdd, so vbn_on rose 21 mV from
       2.375 to 2.625 V.
     - A 16u switch (3 to 5 mV).
   * - The bank pulled the ring with the supply, -4.2%/V at band 15 and +1.1%/V at band 0.
     - The switches' gates sit at vdd, so their on-resistance falls as vdd rises.
     - Switches three times wider (-0.55%/V at band 7) and a 68 kOhm resistor from vtune that
       offsets what remains.
   * - The osc bench read gains that alternated between even and odd bands (flatness 0.59 to
       1.41 at tt, 125 C).
     - vtune settled with a time constant of about 1.3 ns behind a 5.3u diode at 0.1 mA, and the
       bench visits the points of odd and even bands in opposite orders.
     - A 16u diode and three times the current (about 0.8 ns).
   * - The drift bench's search read band 10 faster than band 6.
     - The first pre-inverters of the bank drivers loaded the level shifters' weak pull-ups, so
       bit 3 took more than 3 ns to turn on.
     - Small pre-inverters and level shifters four times stronger.
   * - The ring ran 1.6% slow 3.5 ns after a bank bit turned off (slow, 125 C).
     - The wider switches' junctions outgrew the 0.3u parking PMOS.
     - Parking PMOS scaled with the bit (0.5u to 2u), leaving 0.2%.
   * - The tuning sink saturated with 8u loads (vtune 0.29 to 0.35 V at 0.7 V and 125 C).
     - The loads needed more gate drive than the sink's headroom allowed.
     - 16u loads (vtune 0.86 V or more).
   * - The ring's drift with temperature depends on the band (band 0 -8.2%, band 15 -0.1% at tt
       and 1.2 V), so the slow corner's low bands moved their lock point by about 0.4 V against
       the preset's 0.33 V.
     - The loads' resistance falls hot while the transistors slow, and the bank's share of the
       node capacitance sets which wins.
     - Partly mended by a larger rhigh share in the sink's emitter resistor (attempts in
       ``doc/attempts/drift_bracket_*``).
   * - The drift bench could not judge a chosen band outside the set it measured.
     - It measured only bands near each temperature end's own law choice.
     - Brackets are read from measured curves at vpreset, and missing bands are measured at both
       ends until both brackets are.
   * - The search read a band slow after a bank bit switched off (tt, 125 C, 2.375 V: band 9
       after band 5 read 2.767 against about 2.92 GHz).
     - A bit switching off takes longer than the search's 2 ns.
     - The search bands (3, 7, 15) only switch bits on, and curve runs wait 4 ns after a band
       change.
   * - The search found one crossing in a 1 ns window for band 15 at slow and -40 C (1.7 GHz).
     - The window was sized for the old ring's slowest band.
     - A 1.5 ns window.
   * - The div bench at slow ran the ring at 3.06 GHz and the retime margin fell to 23.6 ps.
     - The band search measured the ring on an ideal 200 uA tail reference while the sequence
       ran on the bias block's vbn.
     - Every band search takes vbn from the bias block at the corner.
   * - In standby cml2cmos put 1.99 V across its thin-oxide sinks.
     - With its reference off the level-shift nodes floated to about 2 V.
     - A fifth of the reference current stays on in standby (1.46 V at fast, 125 C, 2.625 V).
   * - phase_acc's reset left only 59 to 77 mV of margin with a diode drop, and a full-vdd reset
       put the tails it steers near 1.7 V vce.
     - The reset level sets the common level of the followers it overrides.
     - A divider 0.14 of vdd below vdd.
   * - The counter's lower pairs held 1.70 V vce at fast and -40 C whatever the supply.
     - Where a lower pair drives an output directly, vce is a follower's vbe plus a vbe less the
       swing.
     - 0.27 V collector drops.
   * - The preset buffer carried the 110 uA offset current itself, an input error of about
       0.17 V.
     - I/gm of the input pair.
     - A matched unit on the output, so the buffer carries only the units' mismatch.
   * - The up offset moved with the supply (0.234 to 0.256 V).
     - Narrow hv PMOS mirrors needed about 2 V of source-to-gate voltage, which left the units'
       collectors near saturation.
     - Mirrors at 100u/2u and loads at 50u/1u.
   * - Off diode loads in preset_ref gave 2.46 V vce on conducting HBTs at turn-on.
     - The loads floated to vdd while off.
     - Cascodes gated from vth_hi (1.40 V at most).
   * - Through R1 alone the 0.5 V preset step left 10.9 mV at the end of the sequencer's wait at
       slow and 125 C.
     - R1 C1 is too slow for that step.
     - A preset switch on C1.
   * - The old pump on the new ring gave code 3 at 200 uA at slow, 2.50 MHz and 47.6 degrees.
     - The new gain holds with temperature (hot over cold 0.76 to 0.85) while the pump still rose
       2.2 times.
     - The pump's reference is now 65% PTAT and 35% Vbe/R, without the translinear share.
   * - The model bench picked band 2 at slow where the drift bench picked 3, and the swap case
       failed (band 2 reaches only 3.03 GHz at 1.7 V and -40 C).
     - Its ring runs used an ideal 200 uA tail reference.
     - The ring runs take vbn from the bias block at the corner.
   * - The ring-noise deck found no operating point at slow with the bias block on vbn, nor
       with the new ring's sink behind 10 GOhm shunts.
     - The bias block's operating point depends on its gmin path, and the sink's node floats
       without a shunt.
     - vbn held at the bias block's operating point and 1 GOhm shunts. This leaves the bias
       block's own vbn noise out (2.16 against 2.10 ps of ring jitter at tt on the old ring).
   * - The bias block's operating point fails at isolated supply points (tt 2.45 V 125 C, tt
       2.575 V -40 C, and the ring's curve run at tt 2.625 V 125 C).
     - ngspice's plain Newton start does not converge for the npn13G2 (VBIC) away from 27 C, so
       every operating point of these decks comes from dynamic gmin stepping, which lost its path
       after KLU reported singular matrices. A NaN in the self-heating node is reported on the
       way, but it is not the cause: one npn13G2 at 125 C needs gmin stepping with its
       self-heating off as well, and with self-heating off in every HBT the sweep's operating
       points failed more often.
     - The decks whose operating point holds the bias block or the ring use ngspice's sparse
       solver instead of KLU. During gmin stepping KLU reported singular matrices at nodes
       reached only through the kit's resistors (between xrt0 and xrt0b, inside xr0tmc) and at
       device-internal nodes, and the stepping then lost its path; the sparse solver reports none.
       On the 244 operating points of the drift supply sweep (every deck of the sweep at every
       corner, supply and temperature end, run to its operating point only) KLU with gmin divided
       by 10, 3 or 2 a step failed 5, 6 and 4 of them, KLU with 1 GOhm shunts 1 to 5, and the
       sparse solver 1 (slow, 2.475 V, -40 C, the drift bench's bias run of ring, bias and pump).
       The transient of a drift run costs about 16% more. The plain Newton start fails away from
       27 C whatever the solver, even for one npn13G2 with its self-heating off, so every
       operating point still comes from gmin stepping. The PTAT core has one solution (every
       converged vpreset lies on one curve against vdd).
   * - In the CI run of commit e7a6d78 the drift bench at tt 2.375 V and slow 2.625 V, the model
       bench's ring run at tt and 125 C and the ratings bench at tt and -40 C found no operating
       point ("trouble with xring.xqt0" or "xbias.xq1").
     - The same gmin-stepping path as the bias block's, now also through the new ring's HBT sink.
     - First ngspice's rshunt of 1 GOhm in the ring, drift, osc, pump-ring, div and ratings decks,
       which moved the ring by 57 ppm and only moved the failures: in the CI run of commit 6f691fa
       the drift bench's search run at tt, 2.5 V and 125 C stopped on xring.xqt0 with the shunts,
       where it had converged without them. The shunts are gone, and the sparse solver (row
       above) holds each of these points.
   * - The loop and div benches' band search stopped at fast with "did not settle between bands
       12 and 12".
     - Bands 11 to 13 sit off the bank's binary law on the new ring, so each band's measured
       frequency predicted its neighbour to be nearer the target, and the search swung back.
     - A neighbour that was measured already is judged by its measured frequency, and the search
       may try three bands.

Ring layout
-----------

Runs of ``layout/ring.py`` with the kit's drc, lvs and pex through ``signoff/ring.toml`` on
21 December 2026, extracted layout.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The first complete drawing put 313 to 322 fF of wiring on each phase node.
     - Every phase ran on full-width tracks with ground guards and trunks at the block's left
       edge, so each node carried the whole block's width several times.
     - Each phase's output taps share one short guarded track, its input taps equal-length
       tracks, and a Metal4 riser over the core row joins them: 41.3 to 44.7 fF.
   * - drc found off-grid edges on the bank capacitors.
     - The schematic's 2.602 and 5.204 um plates are off the 5 nm grid.
     - They are drawn 2.600 and 5.205 um, inside lvs's 1% tolerance. The schematic's sizes are
       still off the grid.
   * - The extracted ring's operating point failed under KLU (singular matrix at xring.dco3n and
       xring.e0tl, then NaN on every node) in a scratch deck.
     - The same false singular matrices as in the ring decks (section above).
     - The ring decks use the sparse solver; the extracted ring ran with it.
   * - The extracted ring runs at 0.71 to 0.82 of the schematic's frequency (2.44 against
       2.98 GHz at tt, -40 C, band 7, 1.2 V, with its osc loads), so band_high and band_centring
       miss at tt hot and at slow on the extraction. Not mended.
     - The phase nodes carry 41 to 45 fF of wiring against the schematic's 10 fF estimate, 72 to
       75% of it to the vss guard tracks; with that wiring scaled to 10 fF the extraction ran 10.6%
       faster than the schematic (scratch decks on the extraction, 21 December 2026).
     - Open: shorter phase tracks and a faster ring (more tail current, lighter loads, a larger
       bank), tried so far only on a hand-edited extraction.
   * - On the extraction a band change took about 5 ns at tt and -40 C and 9 ns at slow and 125 C,
       against the osc bench's 2 ns before the first point. Not mended.
     - The band nets carry 68 to 171 fF of wiring behind weak level-shifter pull-ups.
     - Open: stronger shifters and drivers or shorter band tracks, or a longer band settle.
   * - In the phase bench, KLU's operating point of the extracted ring failed in 1 of 20
       mismatch samples at tt ("trouble with xring.x549", an npn13G2).
     - The same false singular matrices as in the ring decks; on the extracted ring the sparse
       solver costs about four times KLU's time.
     - The phase bench runs KLU and runs a failed simulation again on the sparse solver (60 to
       74 CPU s for that sample).
   * - The phase bench's first version failed every slow sample of the extracted ring.
     - At 2.08 GHz its 1.5 ns window held two whole cycles against a minimum of three.
     - Two cycles are required; the spacings repeat from cycle to cycle within 0.01 ps.
   * - Linear zero crossings moved the phase figure by 0.04 ps from one window to the next at 50
       steps a cycle.
     - The waveform's curvature between two samples.
     - A cubic through the two samples either side of a crossing, within 0.02 ps of a run at half
       the step.
