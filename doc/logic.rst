Logic
=====

The logic is synthesisable SystemVerilog for sg13g2_stdcell at 1.2 V, with ``gimbalclock_logic``
as its top module and one module a file under ``rtl/``. It calibrates the loop after reset, closes
it, watches it for cycle slips and for drift of the control voltage, runs the wake sequence out of
standby and drives the modulator. Its outputs drive the analog top level's ports of the same names.

Most of the logic runs on refclk (120 MHz). The counter of fdiv cycles, the triangle, the
modulator and the capture of the spreading settings run on fdiv. Every crossing goes through two
flip-flops, and the fdiv cycle count crosses as a Gray code.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 20 10 70

   * - Port
     - Direction
     - Function
   * - refclk
     - in
     - Reference clock, 120 MHz
   * - rst_n
     - in
     - Asynchronous reset, active low, released on refclk inside the logic
   * - fdiv
     - in
     - Divider output
   * - drift_lo, drift_hi
     - in
     - Window comparator outputs, asynchronous
   * - we, addr[4:0], wdata[15:0]
     - in
     - Register write port, sampled on the rising edge of refclk
   * - rdata[15:0]
     - out
     - Register read data for addr, combinational
   * - en
     - out
     - Bias enable, asserted on the first refclk edge after reset
   * - en_osc
     - out
     - Ring, FDMP and output buffer enable
   * - hold_div, hold_pfd
     - out
     - Divider and PFD resets
   * - en_cp
     - out
     - Pump enable, low for a tri-stated pump
   * - preset
     - out
     - Connects vcp and vctrl to the preset voltage
   * - preset_dn, preset_up
     - out
     - Move the preset voltage 0.25 V down or up for the gain measurement
   * - band0 to band3
     - out
     - Band code, higher codes add capacitance
   * - code0, code1
     - out
     - Pump current code
   * - s0 to s3
     - out
     - Swallow count for the next division cycle, in the fdiv domain
   * - lock
     - out
     - Lock indication

While preset is asserted, preset_dn and preset_up move the preset target of the loop filter 0.25 V
below or above vpreset (cell preset_ref).

Calibration
-----------

After reset the sequencer enables the bias and, 64 refclk cycles later, the ring, with vctrl held
at vpreset. The dividers are then released with S held at 4 (N = 24.5), and a binary search over
the band code counts fdiv cycles over 256 refclk periods for each trial band, 16 periods after the
band is set. A band whose count is at least the target (258 counts, 2.9625 GHz) keeps its bit. The
band that the search ends on and the next higher code are counted again, and the one nearer the
target is taken. When its count is more than 13 counts (5%) from the target, calibration stops
with cal_fail, the loop stays open and lock is never asserted.

The gain is measured in the chosen band from two counts over 1024 refclk periods, the first with
vctrl at vpreset - 0.25 V and the second at vpreset + 0.25 V, each after 256 periods of settling.
The gain of the ring is negative, so the first count is the larger, and a difference of zero or
less also ends in cal_fail. The difference selects the pump code against three thresholds, which
are parameters of the top module. Their values must equal the rounded-up counts of
``model/pump_code.py`` (``count_thresholds()``), which a test checks.

.. list-table::
   :header-rows: 1
   :widths: 40 20

   * - Count difference
     - Pump code
   * - below GAIN_THRESHOLD_LOW
     - 3
   * - below GAIN_THRESHOLD_MID
     - 2
   * - below GAIN_THRESHOLD_HIGH
     - 1
   * - otherwise
     - 0

The preset then returns to vpreset for 256 periods, preset is released and the loop is closed by
the wake sequence below. Calibration takes about 38 us.

Wake and standby
----------------

The loop is closed in a fixed order. The ring is enabled first. Four refclk cycles later the
dividers leave reset on a rising edge of refclk (k), and the PFD and the pump are released on the
next falling edge, so the first reference edge that the PFD sees is k + 1, the partner of the first
fdiv edge. The modulator leaves reset on the second fdiv edge after the dividers start.

Standby is requested with the standby bit of the control register. The PFD and the pump are
stopped on a falling edge, the dividers on the next rising edge and the ring one cycle later. The
band, the pump code, the modulator state and vctrl are kept. Clearing the bit runs the wake
sequence above.

Lock detector
-------------

The fdiv counter is a 12-bit Gray counter that only the power-on reset clears. It steps on the
falling edge of fdiv, because in lock the rising edge coincides with the refclk edge that samples
it. The lock detector compares its synchronised value with a free-running refclk counter. In lock
their difference is constant, and a cycle slip steps it for good.

Lock is asserted after 480 refclk cycles (4 us) without a slip. Two slips while locked deassert
lock and raise a loss event, which is held in the status register. While the PFD is held (standby
and the wake sequence) the detector is frozen, so lock keeps its value and no loss can be raised.
Eight cycles after the PFD is released the difference is taken afresh, lock is cleared, and lock
is asserted again 4 us after the release when no slip is seen. A loop 0.3% off slips every 2.8 us,
so it is never reported as locked.

Drift
-----

drift_lo and drift_hi are synchronised and read in the status register both as they are and as
sticky flags. A flag is cleared by writing 1 to its status bit. A drift flag never changes the band.

Spreading
---------

With spreading off the modulator takes K from the K registers (11184811 after reset, N = 24.75).
With spreading on, K falls by the triangle step (2889 after reset) on each fdiv cycle for 1935
cycles, holds for one and rises for 1935, a period of 3871 fdiv cycles (31.0 kHz). K is never taken
below 5592405. The K, step and spread settings cross into the fdiv domain together through a
request and acknowledge handshake, so the triangle never sees half of an update.

Registers
---------

.. list-table::
   :header-rows: 1
   :widths: 10 16 8 14 52

   * - Address
     - Name
     - Access
     - Reset
     - Fields
   * - 0x00
     - CONTROL
     - rw
     - 0x0000
     - bit 0 spread enable, bit 1 band override, bit 2 pump code override, bit 3 standby,
       bit 4 recalibrate (write 1, reads 0)
   * - 0x01
     - K_LOW
     - rw
     - 0xAAAB
     - K[15:0]
   * - 0x02
     - K_HIGH
     - rw
     - 0x00AA
     - K[23:16] in bits 7 to 0
   * - 0x03
     - STEP
     - rw
     - 0x0B49
     - Triangle step
   * - 0x04
     - BAND
     - rw
     - 0x0000
     - Band code used while the band override is set, bits 3 to 0
   * - 0x05
     - CODE
     - rw
     - 0x0000
     - Pump code used while the code override is set, bits 1 to 0
   * - 0x06
     - STATUS
     - r, w1c
     - 0x0000
     - bit 0 lock, bit 1 loss (sticky), bit 2 calibration done, bit 3 cal_fail, bit 4 drift_lo
       (sticky), bit 5 drift_hi (sticky), bit 6 drift_lo, bit 7 drift_hi, bit 8 in standby
   * - 0x07
     - CALIBRATION
     - r
     - 0x0000
     - Calibrated band in bits 3 to 0, calibrated pump code in bits 5 to 4
   * - 0x08
     - BAND_COUNT
     - r
     - 0x0000
     - fdiv count of the chosen band over 256 refclk periods
   * - 0x09
     - GAIN_COUNT
     - r
     - 0x0000
     - Count difference of the gain measurement

Other addresses read zero. A recalibration opens the loop and repeats the search and the gain
measurement.

Verification
------------

The logic bench (``tb/logic.py``, bench logic) runs two Icarus simulations. The reset test
(``tests/logic/tb_logic_reset.sv``) brings reset out of an unknown level with refclk running and
fdiv still, and counts every output bit that is unknown in reset and after it, with each register
address read. The cocotb bench (``tests/logic/logic_bench.py``) closes the logic's loops around
the behavioural loop of ``model/plant.py``. The plant's parameters at each corner are recorded
from a model bench run at that corner in ``tests/cases/logic_corner_*.toml``, each file naming its
run.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Case
     - Checks
   * - start_tt, start_slow, start_fast
     - Band nearest 2.9625 GHz, its count, the gain count and the pump code from
       ``model/pump_code.py``, lock, the ring at 24.75 times refclk within 200 ppm, no loss and no
       drift flag
   * - calibration_fails
     - Every band 60% fast: cal_fail, no lock, the loop left open
   * - pinned_low
     - The ring pinned 0.3% low after lock: lock drops within two slips, the loss flag and its
       clearing, lock never asserts again over 12 us
   * - offset_one_percent
     - As above with the ring 1% high
   * - standby_wake
     - Stop order, 1 ms of standby with a 1 nA leak on the filter, no loss event, ring before the
       dividers, dividers on a rising edge, PFD and pump exactly half a period later, the first
       PFD pair within one FDMP period, lock 4 us after the release
   * - drift_flag
     - The ring slowed by 20% and back: drift_lo set and sticky, cleared when written, the band
       unchanged, lock held
   * - registers
     - Reset values, write and read back, overrides reaching the band and code ports and
       releasing them, the calibration register, an unused address
   * - spreading
     - The K sequence seen on fdiv: step 2889, period 3871, limits; the ring 0.5% lower at the
       bottom of the sweep, lock held, K back to 11184811 when spreading stops

The bench prints failures (failed checks, and one for a case that stopped without a failed check
of its own), cases and unknown_outputs, with each missed check named. The synthesis check is
``tests/test_logic_synth.py``, which runs

.. code-block:: none

   yosys -p "read_slang <rtl files> --top gimbalclock_logic; synth -top gimbalclock_logic;
             select -assert-none t:$_DLATCH* t:$dlatch* t:$_SR_* t:$sr; stat"

and fails on any latch.
