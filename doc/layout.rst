Ring layout
===========

The ring is drawn by ``layout/ring.py`` from the kit's own devices: the SG13_dev PCells for the MOS
devices, resistors, MIM capacitors and substrate ties, and the npn13G2 cell of ``sg13g2_pr.gds``.
The script reads every device and its size from ``cells/ring.spice``, places the devices in rows by
computed coordinates and wires them, and stops if a device of the schematic is left unplaced.
``make layout`` writes ``build/gds/ring.gds`` and the schematic that lvs compares, and
``make layout-plot`` draws ``doc/plots/ring_layout.png``.

.. image:: plots/ring_layout.png
   :width: 100%

Wiring
------

Every device terminal is reached by a Metal2 strip that runs straight up or down out of its row to
a Metal3 track in the channel beside the row. A channel holds one track for each net of the row
below it and one for each net of the row above it, and a net used on both sides has a single track.
A net on more than one channel is joined by a Metal4 trunk at the left edge of the block. The supply
tracks of vdd and vss are 1.0 um wide and their trunks 2.0 um, with arrays of Via3 where they meet.
A part whose strip would come closer than the Metal2 spacing to another net's strip is moved to the
right with the rest of its row, so no strip is ever bent.

The phase nodes are the exception. Each phase has one Metal4 riser from its output track to its
input track over the core row, and its port label sits on that riser, so Metal5 and above are free
over the core row for the connection from the level above. All other ports are labelled on their
trunks at the left edge.

Floorplan
---------

The rows are listed from the bottom of the block. The rows from the bank switches up are cut into
eight equal slices, one for each phase, in the order ph0 ph4 ph1 ph5 ph3 ph7 ph2 ph6. A slice holds
its phase's devices, and the tail and dummy devices of its phase where it has room. The rest of
those go beyond the last slice.

.. list-table::
   :header-rows: 1
   :widths: 16 50 34

   * - Row
     - Contents
     - Channel above
   * - tuning resistor
     - xrtp, laid flat (125 um)
     - shifter and enable nets, vtune
   * - control
     - level shifters, bank gate drivers, tail enable
     - shifter and driver nets, vbn, vbn_on, vctrl, tpd, supplies
   * - tuning
     - xmtf, xrt1, xmten, xmtc, xmtp, xmtm, xmtd, xqt0 (four columns of three), xrt0, xrt0b
     - band*_sw, tuning nodes, vtune, supplies
   * - switches, sliced
     - the four bank switches of the phase, turned upright, and its four pull-ups in one well
     - bank plates (bk*), vdd, vss
   * - plates, sliced
     - the four bank capacitors of the phase, bit 3 to bit 0
     - phase outputs, vdd, vss
   * - core, sliced
     - the split pair of the phase as one column of two, its latch device and its PMOS load,
       all flipped so that the collectors face the output channel
     - phase inputs, tail nodes (tm*, tl*), dummy emitters, vtune
   * - inputs, sliced
     - the load rppd, the dummy inputs whose base is the phase, the tail's collector resistor, the
       follower dummy's resistor and capacitor, the outbuf dummy's capacitor and tail resistor
     - load midpoints (lhph*), collector nodes of the tails and dummies
   * - tails, sliced
     - the phase's rhigh pair, turned upright, its tail HBTs in columns of two, the dummies' tail
       HBTs and the outbuf dummy's load resistor
     - tail emitters, vbn_on
   * - emitters, sliced
     - the emitter resistors of the tails above
     - vss

Stages 0, 1, 3 and 2 follow each other from the left, so the input taps of any phase lie at most
five slices apart, and a stage's two slices sit side by side with its latch devices between its split pairs.
The n-side slice of a stage carries the main tail and the p-side slice the latch tail, so the four
stages have alike tail wiring.

Matching of the phases
----------------------

The switch, plate and core rows hold the same devices in every slice, in the same order, so each
phase sees the same device wiring. The phase wiring is kept equal as follows:

- Outputs: the taps of each phase in the output channel all lie in its own slice, so the eight
  phases share one lane, each in its own stretch of the same length, with a vss guard track above
  and below.
- Inputs: each phase has its own track in the input channel, at a pitch of 1.8 um between vss guard
  tracks, and all eight tracks have the same length.
- Risers: a riser runs on past its input track until the strips and the riser of its phase add up
  to as much upright wire as those of every phase with the same taps. The order of the tracks then
  leaves no difference between such phases.
- Bank: each phase has its four plates in one order beside its own switches, so the bank is split
  the same way on every node and its plate wiring is alike.

The schematic puts two dummy inputs on ph1, ph3, ph5 and ph7 (a follower and an outbuf input) and
one on the others (a follower on ph0 and ph4, an outbuf input on ph2 and ph6). The extra input
carries about 2.5 fF of wiring, which the consumers' own connections at the level above must match.

Results
-------

Run of 21 December 2026, 16:07 UTC, ``signoff run signoff/ring.toml --only drc`` (then lvs, pex) and
``signoff extract signoff/ring.toml ring``, on two cores. The figures come from the extracted layout.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Check
     - Result
     - Time
   * - drc, the kit's KLayout deck
     - no violation
     - 24 s
   * - lvs
     - 284 devices and 18 ports match
     - 5 s
   * - pex, capacitance only
     - 3744 fF of wiring (ring.wiring_fF)
     - 5 s
   * - area (ring.area_um2)
     - 93,376 um2, 345 um by 271 um
     -

Wiring capacitance on each phase node, coupling included, summed from the capacitors of
``build/extracted/ring.spice`` by ``layout/phase_wiring.py``:

.. list-table::
   :header-rows: 1

   * - Phase
     - ph0
     - ph1
     - ph2
     - ph3
     - ph4
     - ph5
     - ph6
     - ph7
   * - Wiring (fF)
     - 41.34
     - 44.24
     - 42.64
     - 44.65
     - 41.58
     - 44.15
     - 41.95
     - 44.34

Among phases with the same dummy inputs the spread is 0.2 fF on ph0 and ph4, 0.7 fF on ph2 and ph6
and 0.5 fF on ph1, ph3, ph5 and ph7. Between 72 and 75% of each node's wiring is to vss. The
schematic's wire estimate was 10 fF on each phase.

Notes
-----

- The lvs schematic is ``cells/ring.spice`` without its ideal wire estimates ``cwph0`` to
  ``cwph7``, which fail lvs as ideal elements and which the extraction replaces.
- Capacitors of 2.602 um and 5.204 um are drawn 2.600 um and 5.205 um wide, on the 5 nm grid.
- A MOS device of several fingers extracts as one device for each finger, and lvs merges them.
- Density, antennas, IR drop and current density are not checked. The wiring resistance is not
  extracted.
