.. ------------------------------------------------------------------
.. datasheet.rst  Drivane 4-bit two-dimensional Vernier TDC
.. ------------------------------------------------------------------

==========================================================
Drivane: 4-bit two-dimensional Vernier TDC for SKY130
==========================================================

1 Description
=============

Drivane converts the interval between a START and a STOP rising edge into
a 4-bit code with a 20 ps step and a 320 ps range, one conversion every
5 ns (200 MS/s). It timestamps the returns in each column of a
time-of-flight imaging sensor and runs from 1.62 to 1.98 V between -20 and
85 C.

Each edge launches a current-starved delay line. The start line has a
stage delay t1 = 4 LSB and the stop line t2 = 3 LSB. The arbiter at grid
position (i, j) compares start tap Si with stop tap Pj and reports 1 when
the start edge arrives first, which happens for

    dt > T(i, j) = (i + 1) t1 - (j + 1) t2 = (4i - 3j + 1) LSB

With i = 0 to 5 and j = 0 to 3 the grid holds every threshold from 1 to
15 LSB exactly once, so a 20 ps step is reached with stages of 80 and 60
ps. A bubble-correcting encoder turns the 15 threshold bits into the code.
One bias block, a resistor-set current with a 4-bit trim, sets the
current of both lines' starving devices.

2 Block diagram
===============

The blocks and their main signals are shown in the following diagram.

.. code-block:: text

               TRIM3..0
                  |
             +----------+  VBN
             | tdc_bias |-------------+------------------+
             +----------+             |                  |
                                +-----------+      +-----------+
      START --------------------| line_start|      | line_stop |------- STOP
                                | 6 x 80 ps |      | 4 x 60 ps |
                                +-----------+      +-----------+
                                  S0..S5 |            | P0..P3
                                         v            v
             +---------+  ARM    +--------------------------+   Q00..Q53   +----------+  code, neg
      CLK ---| tdc_arm |-------->| tdc_grid: 6 x 4 arbiters |------------->| tdc_ctrl |------------->
             +---------+         | Q(i,j) = Si before Pj    |              | encoder  |  code_q, neg_q,
                                 +--------------------------+              +----------+  valid

The core is built from the blocks in the following table. Each analog
block is a hand-written ngspice subcircuit under ``spice/`` and is drawn
by a Magic script under ``layout/`` from the kit's device generators,
with every device's size read from its schematic.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Block
     - Function
   * - tdc_bias
     - (VDD - VGS)/R from a 326 um sky130_fd_pr__res_high_po resistor
       (eleven segments in series) into a low-Vt diode, 24 fixed and 1,
       2, 4 and 8 trimmed mirror units of W = 4 um, L = 2 um interleaved
       with the diode's eight units, a 1:4 PMOS mirror and one
       0.42/0.15 um VBN diode, with six 28.24 um MIM units (9.6 pF) on
       VBN. It draws 88 uA at tt at the held code 9.
   * - tdc_line_start
     - Launch buffer, six starved stages between two dummy stages, a
       reset pull-up on every starved node and a reset pull-down on
       every fast node, both driven when IN falls. A stage is a 3 um
       low-Vt switch above a 12/0.5 um starving device, an 8/1.5 um
       fast inverter, and a two-inverter tap buffer fed from the fast
       node. Gate and drain loads on both nodes, in a strip beside the
       stage, give it 4/3 of the stop stage's delay.
   * - tdc_line_stop
     - The same launch buffer and stage without the added loads, four
       stages between two dummy stages, with tap buffers sized for six
       arbiters.
   * - tdc_arm
     - NOR of CLK and a copy delayed by two small inverters, into a
       36/18 um output stage that drives the 24 arbiter tails and
       precharge gates. ARM rises with CLK and falls a hold time after
       CLK falls.
   * - tdc_grid
     - 24 StrongARM-type arbiters (tdc_arbiter), each followed by an
       inverter on each decision node and a NOR set-reset latch that
       holds Q through the precharge, and an output buffer for the column
       line.
   * - tdc_core
     - Top level of the analog core, the five blocks' instances only.
   * - tdc_ctrl
     - Bubble-correcting encoder and conversion registers (SystemVerilog).

The blocks are assembled by abutment (``layout/tdc_core.tcl``), and only
straight top-level wires join them. The start line runs down the grid's
left edge with one stage at each row's pitch, and the stop line along
its top edge with one stage at each column's pitch, so that every tap
meets its row or column through a bridge of a few microns. Both lines
begin at the top-left corner, where START and STOP enter on wires of
equal length, and the grid's rows are numbered from the top so that S0
is there too. The ARM buffer sits between the stop line and the grid at
the ARM spine, and the bias lies to the left of the start line with VBN
brought to both lines. The Q outputs leave on the bottom edge. The core
measures 243.8 by 117.75 um and matches its schematic with 867 devices
and 33 ports (LVS and LEF of the CI run of commit ed7921c), and is
shown in the following figure.

.. figure:: tdc_core_layout.png
   :width: 90%

   The drawn core (layout, drawn by doc/plot_layout.py from the GDS that
   make layout builds on commit ed7921c): the bias on the left, the
   start line, the arbiter grid, and the stop line and ARM buffer above
   it.

The arbiter grid is a 6 by 4 array of one arbiter cell in one
orientation with a dummy cell at each end of every row. Each start tap
runs along its row on metal4, each stop tap down its column on metal3,
ARM reaches every tail from a spine over the top row, and the Q outputs
leave on the bottom edge. It is shown alone in the following figure.

.. figure:: tdc_grid_layout.png
   :width: 60%

   The drawn arbiter grid, row 0 at the top (layout, drawn by
   doc/plot_layout.py from the GDS that make layout builds on commit
   5954481).

Each drawn block is signed off in a configuration of its own, with zero
DRC errors in the kit's KLayout deck and in Magic, an LVS match and
rows simulated on its extraction, as given in the following table (CI
run of commit ed7921c).

.. list-table::
   :header-rows: 1
   :widths: 18 16 36 30

   * - Block
     - Configuration
     - Row on the extracted block
     - Verdict
   * - tdc_bias
     - tdc_bias.toml
     - bias_trim_monotonic, bias_supply
     - SIGNOFF PASS
   * - tdc_line_start
     - tdc_line_start.toml
     - line_start_spacing
     - SIGNOFF PASS
   * - tdc_line_stop
     - tdc_line_stop.toml
     - line_stop_spacing
     - SIGNOFF PASS
   * - tdc_arm
     - tdc_arm.toml
     - arm_delay, arm_hold, arm_hold_max
     - SIGNOFF PASS
   * - tdc_grid
     - tdc_grid.toml
     - grid_decision, grid_hold
     - SIGNOFF PASS
   * - tdc_core
     - tdc_core.toml
     - decision_margin
     - SIGNOFF PASS

3 Pins
======

The pins of the analog core and of the control logic are given in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - CLK
     - in
     - 200 MHz conversion clock, high for at least 2.4 ns. ARM follows
       it high and falls 0.38 to 0.78 ns after it falls
   * - START, STOP
     - in
     - Interval edges, rising 0.3 to 1.0 ns after CLK rises (START),
       falling 3.0 to 4.0 ns after it
   * - TRIM3 to TRIM0
     - in
     - Bias trim code, held static
   * - Q00 to Q53
     - out
     - Arbiter decisions, Q(i, j) on Qij
   * - clk, rst_n, en
     - in
     - Control clock (CLK), asynchronous reset, period enable
   * - q[23:0]
     - in
     - Q(i, j) on q[4i + j]
   * - code[3:0], neg
     - out
     - Combinational code and below-zero flag from the held Q bits
   * - code_q[3:0], neg_q, valid
     - out
     - Registered at the rising clk edge that closes the period

4 Operation
===========

4.1 Conversion
--------------

One conversion takes one period of CLK. ARM rises with CLK through
tdc_arm and releases the arbiters' precharge, and it stays high for a
hold time after CLK falls, so that a decision that starts late in the
period still lands before the arbiters precharge. START must rise
between 0.3 and 1.0 ns after the rising CLK edge, and STOP follows by
the interval. Both fall between 3.0 and 4.0 ns after the rising CLK
edge, because a tap that falls while its arbiter is still deciding can
stall the decision. The arbiters decide as the taps arrive, and each
NOR latch holds its decision after ARM falls and the arbiters
precharge. Both lines return to rest within 0.6 ns of their input
falling, whatever their length, because every stage is reset at once.
Lines and arbiters must be at rest before the next ARM rise, because an
armed arbiter with a tap still high decides at once. CODE and NEG are
valid a fixed logic delay after the last decision, with no clock in the
path. The code valid time is the Q settling time measured on
transistors plus the encoder bound B_enc = 1.5 ns.

The timing that the benches apply is given in the following table, in
ns from the rising CLK edge, with the ARM edges and the lines' rest
measured at ss_cold on the extracted blocks (arm and lines benches of
the CI run of commit ed7921c).

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Event
     - Time (ns)
   * - ARM rises
     - 0.20
   * - START rises
     - 0.3 to 1.0
   * - STOP rises
     - START + dt
   * - CLK falls
     - 2.4 or later
   * - ARM falls, arbiters precharge, Q held
     - CLK fall + 0.78 (0.50 at tt, 0.38 at ff_hot)
   * - START and STOP fall
     - 3.0 to 4.0
   * - Lines at rest
     - fall + 0.53 or less
   * - Next rising CLK edge, code_q registered
     - 5.0

4.2 Period enable
-----------------

en is sampled at the rising clk edge that opens a period and qualifies
that period's result. At the edge that closes the period, code_q and
neg_q take the code and valid takes the sampled en. A period without a
START must be run with en low, because the latches still hold the
previous decision and would repeat its code. valid is low until the first
complete conversion after reset with en high.

4.3 Transfer
------------

Intervals below zero read code 0 and intervals above full scale read 15,
because codes 0 and 15 cover everything below T1 and above T15. A missing
STOP reads 15, and NEG is set for intervals below 0 LSB. Threshold k sits
at the grid position given in the following table.

.. list-table::
   :header-rows: 1

   * - k
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
     - 10
     - 11
     - 12
     - 13
     - 14
     - 15
   * - (i, j)
     - 0,0
     - 1,1
     - 2,2
     - 3,3
     - 1,0
     - 2,1
     - 3,2
     - 4,3
     - 2,0
     - 3,1
     - 4,2
     - 5,3
     - 3,0
     - 4,1
     - 5,2

NEG comes from position (2, 3) at 0 LSB. The eight other positions are
built as the same arbiter with their outputs unused, so every start tap
drives four arbiters and every stop tap six.

5 Characteristics
=================

Every locked row of the specification is given in the following table,
with its conditions, its limit, and its least, typical and greatest
figure over the three corners tt (1.8 V, 25 C), ss_cold (1.62 V, -20 C,
resistors and capacitors high) and ff_hot (1.98 V, 85 C, low). The trim
is held at code 9 everywhere. A figure in parentheses is printed at a
corner where the row does not apply. Every figure is from the sign-off
run that .ci/run made on a clean clone of commit ed7921c. Extracted
means every analog block extracted from its own layout, with the drawn
top-level wires of the assembled core as loads.

.. list-table::
   :header-rows: 1
   :widths: 17 21 12 11 11 11 17

   * - Row
     - Conditions
     - Limit
     - Least
     - Typical
     - Greatest
     - Source
   * - convert_typical, convert
     - 18 conversions at 200 MS/s, each corner
     - 0 wrong codes
     - 0
     - 0
     - 0
     - extracted, code read at CODE
   * - step
     - (T15 - T1)/14, each corner
     - 13 to 28 ps
     - 15.47 (ff_hot)
     - 19.56
     - 27.46 (ss_cold)
     - extracted
   * - step_trimmed
     - tt
     - 19 to 21 ps
     -
     - 19.56
     -
     - extracted
   * - dnl
     - tt, end-point line
     - +-0.5 LSB
     - (-0.11, ff_hot)
     - -0.06, +0.10
     - (+0.08, ff_hot)
     - extracted
   * - inl
     - tt, end-point line
     - +-1 LSB
     - (-0.02)
     - -0.02, +0.08
     - (+0.14, ff_hot)
     - extracted
   * - dnl_slow_cold (stretch)
     - ss_cold
     - +-0.3 LSB
     - -0.09
     -
     - +0.06
     - extracted
   * - missing_codes
     - ss_cold, 20 mismatch samples
     - 19 of 20
     -
     - 20 of 20
     -
     - extracted
   * - valid_time
     - Q settled after STOP plus B_enc, each corner
     - 3.5 ns
     - 2.05 (ff_hot)
     - 2.18
     - 2.47 (ss_cold)
     - extracted
   * - reset
     - margin before the next ARM rise, each corner
     - 0 ps or more
     - 650 (ss_cold)
     - 764
     - 804 (ff_hot)
     - extracted
   * - power
     - analog blocks at 200 MS/s, tt
     - 3 mW
     - (1.87, ss_cold)
     - 2.46
     - (3.28, ff_hot)
     - extracted
   * - model
     - largest model threshold error, each corner
     - 0.5 LSB
     - 0.051 (tt)
     - 0.051
     - 0.109 (ss_cold)
     - model against extracted
   * - logic_bench
     - Icarus, tdc_ctrl around the model
     - 0 failed checks
     -
     - 0 of 418
     -
     - model
   * - logic_reset
     - Icarus, after reset
     - 0 unknown bits
     -
     - 0
     -
     - model
   * - flow_setup
     - slow and fast Liberty, 5 percent derate
     - 0 ns or more
     -
     - 0.0875
     -
     - routed logic
   * - flow_hold
     - slow and fast Liberty, 5 percent derate
     - 0 ns or more
     -
     - 0.1383
     -
     - routed logic
   * - flow_violations
     - routed tdc_ctrl
     - 0
     -
     - 0
     -
     - routed logic

The reset margin is taken to the next ARM rise, which comes about 0.2 ns
before the earliest START, because an armed arbiter with a tap still
high decides at once. An own row holds it at 500 ps or more. The step
at ss_cold lies 0.54 ps inside its limit, and the step at tt 0.56 ps
above 19 ps, because the trim target is 19.6 ps (section 7). The step
grows 1.404 times from tt to ss_cold. The own row that asks for 1.5 ps
of margin at every corner and both temperature ends is not met (27.42
ps at ss_cold from the lines bench), and it is open with three recorded
attempts in ``signoff/pending`` (design notes 2.9 and 2.14). The power
at tt lies 0.54 mW inside its limit. The last Q settles at least 991 ps
before ARM falls in the transfer bench, and 820 ps in the core bench,
which also asks Q52 to fall 0.1 LSB below T15 with START late in its
window (ss_cold in both).

The supply of each block at tt, with mid-scale conversions back to back
at 200 MS/s, is given in the following table (power bench, extracted,
outside CI on commit ed7921c).

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Block
     - Power (mW)
   * - tdc_bias
     - 0.159
   * - tdc_line_start
     - 0.838
   * - tdc_line_stop
     - 0.558
   * - tdc_arm
     - 0.299
   * - tdc_grid
     - 0.518
   * - Total
     - 2.371

6 Transfer and linearity
========================

6.1 Transistors
---------------

The transfer bench bisects each threshold to 1 ps on the extracted blocks
from short conversions that start in precharge, and then runs 18
conversions back to back at 200 MS/s. DNL and INL come from the sorted
thresholds with an end-point line. The figures at each corner are given
in the following table, from the same sign-off run as section 5.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Step (ps)
     - 19.56
     - 27.46
     - 15.47
   * - DNL, least and greatest (LSB)
     - -0.06, +0.10
     - -0.09, +0.06
     - -0.11, +0.08
   * - INL, least and greatest (LSB)
     - -0.02, +0.08
     - 0.00, +0.10
     - -0.02, +0.14
   * - Common threshold offset (LSB)
     - +0.01
     - +0.11
     - +0.02

6.2 Model records
-----------------

The full transfer is recorded on the timed model, whose parameters come
from the block runs at each corner (section 9), with a sweep of the
interval in 0.1 ps steps through tdc_ctrl. ``make record-transfer`` runs
it outside CI. The records of this section, of section 6.3, of the trim
figure in section 7 and of the jitter estimate in section 12 were made
on commit 2ec9952, with the bias and lines as schematics and the held
code 10, and have not been made again on the drawn blocks. The code
against the interval at the three corners is shown in the following
figure.

.. figure:: transfer.png
   :width: 80%

   Transfer at tt, ss_cold and ff_hot (timed model, parameters from
   block runs with the grid extracted, make records on commit
   2ec9952; drawn by doc/plot_datasheet.py).

DNL and INL of the same sweeps are shown in the following figure, with
the transistors' least and greatest figures at tt (section 6.1) as
dashed lines.

.. figure:: linearity.png
   :width: 80%

   DNL and INL at tt, ss_cold and ff_hot (timed model as above; dashed,
   the transfer bench at tt on the extracted grid in the sign-off run of
   commit 2ec9952; drawn by doc/plot_datasheet.py).

The figures of the model records are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Step, model sweep (ps)
     - 19.95
     - 26.78
     - 16.24
   * - DNL, model sweep, least and greatest (LSB)
     - -0.05, +0.06
     - -0.06, +0.09
     - -0.06, +0.07
   * - INL, model sweep, least and greatest (LSB)
     - -0.01, +0.07
     - -0.08, +0.08
     - 0.00, +0.09
   * - Step, transfer bench on the extracted grid (ps)
     - 19.90
     - 26.80
     - 16.21

6.3 Mismatch on the model
-------------------------

The mismatch record repeats the model sweep at ss_cold for 20
fixed-seed samples. Each sample's block runs carry that sample's
mismatch, so its taps, arbiter offsets and decision times are its own.
``make record-mismatch`` runs it outside CI. The draws differ from those
of the codes bench, which simulates the whole core, so the samples do
not correspond one to one. The result is shown in the following figure.

.. figure:: mismatch.png
   :width: 80%

   DNL and narrowest code of 20 mismatch samples at ss_cold (timed
   model, block runs under each sample's mismatch, make records on
   commit 2ec9952; drawn by doc/plot_datasheet.py).

Over the 20 samples the DNL lies between -0.38 and +0.43 LSB, the
narrowest code of a sample between 0.62 and 0.91 LSB and the step
between 26.11 and 27.42 ps. The worst INL of a sample is at most 0.24
LSB, and every sample shows every code. Two samples (4 and 5) reach
beyond the +-0.3 LSB of the stretch row at ss_cold, which the
specification sets on the circuit without mismatch, and none reaches 0.5
LSB. The codes bench, whose samples simulate the whole core with other
draws, gives a narrowest code of 0.75 to 0.94 LSB (section 8).

7 Trim
======

The trim code is chosen once at the typical corner and is then held at
every corner. Codes 0 to 15 set the line current from 0.78 to 1.19 of
its value at code 8 (bias bench at tt, extracted bias). The current acts
on the starved part of each stage only, and on the drawn lines that part
is small, so the step at tt moves from 20.64 ps at code 0 to 19.18 ps at
code 15 (trim bench of the CI run of commit ed7921c). The trim bench
finds the code whose step lies nearest 19.6 ps. The target lies inside
20 ps within 5 percent, and below 20 ps because the step at ss_cold is
about 1.40 times the step at tt, so the slow corner and its mismatch
spread keep more room below 28 ps. The held code is 9 (19.61 ps in the
trim bench).
The step is taken as (T15 - T1)/14 from the tap delays of one
conversion, as the trim bench of sign-off does. The figure below is the
same record made on the schematic lines before they were drawn (21.36
to 19.55 ps); it has not been drawn again.

.. figure:: trim_step.png
   :width: 70%

   Step over the trim codes at tt (schematic bias and lines with the
   grid extracted, make records on commit 2ec9952; drawn by
   doc/plot_datasheet.py).

8 Matching
==========

The spread over fixed-seed mismatch samples is given in the following
table, from the sign-off run of section 5, with every analog block
extracted. The lines bench runs 20 samples at each corner, and the codes
bench 20 samples at ss_cold with the trim held. The threshold sigma and
the DNL sigma come from each codes sample's predicted thresholds,
normalised to that sample's own end points.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure over 20 samples
     - tt
     - ss_cold
     - ff_hot
   * - Step t1 - t2 (lines), least to greatest (ps)
     - 18.31 to 21.25
     - 26.00 to 29.60
     - 14.57 to 16.89
   * - Step (T15 - T1)/14 of the codes bench, least to greatest (ps)
     -
     - 26.19 to 29.02
     -
   * - t1/t2 sigma (percent)
     - 0.55
     - 0.57
     - 0.57
   * - Worst tap spacing, least to greatest sample (percent)
     - 1.1 to 4.1
     - 1.0 to 5.1
     - 1.3 to 4.1
   * - Threshold sigma after end-point fit, largest (ps)
     -
     - 2.39
     -
   * - DNL sigma of a code, largest (LSB)
     -
     - 0.08
     -
   * - Narrowest code, least to greatest sample (LSB)
     -
     - 0.79 to 0.93
     -
   * - Worst INL of a sample, largest magnitude (LSB)
     -
     - 0.18
     -
   * - Samples with no missing code
     -
     - 20 of 20
     -

Seven of the 20 lines samples at ss_cold give a t1 - t2 above 28 ps,
and eight of the 20 codes samples a step above 28 ps, with every
sample at the held code 9. The bias now has one VBN diode in place of
four, so VBN's own mismatch is twice as large and moves the line current
of a whole sample: the t1 sigma at ss_cold is 2.8 ps against 1.33 ps
before (design note 1.7). That part of the spread is a gain error that
a part's own trim at typical removes. The step row holds the circuit
without mismatch, so no row gates this spread. One lines sample at
ss_cold has a tap spacing error of 5.06 percent, so the spacing yield
there is 19 of 20, the row's limit.

9 Timed model
=============

model/tdc_core_model.sv has the pins of tdc_core and computes each Q
from its equation. Start tap i rises tap_start(i) after START and stop
tap j rises tap_stop(j) after STOP, so that the arbiter at (i, j) reads 1
for

    dt > tap_start(i) - tap_stop(j) + offset(i, j)

where offset(i, j) is the tap skew at which that arbiter flips. With x
the distance of the skew from the offset, Q settles after the winning
tap by

    decide(i, j) + tau(i, j) ln(20 ps / x)

and by decide(i, j) alone beyond 20 ps. ARM follows CLK by its
own rise and fall delays, a tap already high when ARM rises arrives with
ARM, and the latch holds Q through the precharge. A decision still open
when ARM falls, a trim code other than the one the delays were taken at,
or a supply that is not up leaves Q unknown.

The model bench takes these parameters from two block runs at each
corner and never from a file that another run wrote. One conversion of
the core at dt = 150 ps gives every tap's rise and reset delay and the
ARM delays. A sweep of the extracted grid, driven from copies of the tap
buffers with every arbiter at the same skew, gives each position's
offset and its decision time near and far from it. Icarus then finds
the model's 15 thresholds, and each one brackets a fresh 2 ps bisection
on the transistors. The error is the largest difference with half the
bracket added, in LSB of the transistors' own step, and is given with
the block parameters in the following table (model bench on the
extracted blocks, sign-off run of commit ed7921c).

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - t1, t2 from the tap run (ps)
     - 78.54, 59.03
     - 110.16, 82.67
     - 62.35, 46.95
   * - ARM rise delay (ps)
     - 150.5
     - 199.1
     - 126.3
   * - Arbiter offsets, least and greatest (ps)
     - -0.12, -0.12
     - -0.88, +0.01
     - -0.16, -0.16
   * - Slowest decision far from the offset (ps)
     - 218
     - 319
     - 170
   * - Model step (ps)
     - 19.62
     - 27.51
     - 15.54
   * - Model DNL, least and greatest (LSB)
     - -0.06, +0.06
     - -0.06, +0.07
     - -0.06, +0.09
   * - Largest threshold error (LSB)
     - 0.051
     - 0.109
     - 0.064

A second bench, model_blocks, runs the tap run and the model alone, with
every arbiter ideal, and its DNL is held within the design's DNL budget
of 0.25 LSB at every corner by an own row (-0.06 to +0.09 LSB in the
same run). It is the short bench on which the planted start stage with
its starving device at twice its width is caught by the model: the
model's DNL reaches -0.46 LSB at ff_hot. The row held 0.5 LSB before,
which the planted stage passed once the stages were set again for the
fast reset (design note 4.17).

10 Control logic
================

10.1 Logic bench
----------------

tb/tdc_logic_tb.sv checks tdc_ctrl around the timed model in Icarus,
with the model's nominal parameters (t1 = 80 ps, t2 = 60 ps). It
converts every threshold 0.1 LSB either side and every code centre, an
interval below zero and one above full scale, a period without STOP, a
period with en low, and two resets asserted in the middle of a
conversion. Per-position offsets in the model make six q patterns with
one or two bubbles, among them T1 to T6 and T8 set, which must read 7.
The reset test counts every unknown output bit from the release of
reset, with conversions running during reset, because the held Q bits
are unknown until their first decision. In the sign-off runs of commits
2ec9952, 5954481 and ed7921c the bench made 418 checks with 0 failures and 0
unknown output bits. With the planted priority decoder in place of the
encoder it fails 12 checks, all on the bubble patterns.

10.2 Layout
-----------

tdc_ctrl is taken through the kit's stock OpenROAD flow for sky130hd by
``flow/run_flow.sh``, with the slow (ss, 100 C, 1.60 V) and fast (ff,
-40 C, 1.95 V) Liberty corners and a 5 percent derate. The constraint
holds B_enc = 1.5 ns from q to code and neg, read from the benches'
timing parameters, with q settling 2.5 ns after the rising clk edge. Each
corner is timed again alone on the routed database with its parasitics.
The results are given in the following table (flow bench, sign-off run
of commit ed7921c, equal to those of commits 2ec9952 and 5954481).

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - slow
     - fast
   * - Setup slack (ns)
     - 0.0875
     - 1.0489
   * - Hold slack (ns)
     - 0.1383
     - 0.2081
   * - Routing and design-rule violations
     - 0
     -
   * - Cells
     - 100
     -
   * - Core area (um^2)
     - 2545
     -

The setup slack at the slow corner is on the B_enc path. Gates with
three PMOS or four NMOS in series and two-stage gates are kept out of
synthesis, because one or4 alone took 1.1 ns of B_enc at the slow corner.

11 Area
=======

The area of each part is given in the following table. Every analog
figure is the drawn outline from LVS in the part's own configuration,
and the control logic's is the routed core of the flow (CI run of commit
ed7921c). The assembled core's outline holds the five blocks, the
channel that carries VBN and the supplies between the bias and the start
line, and about 135 by 50 um left free above the bias.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Part
     - Area (um^2)
     - Source
   * - tdc_core
     - 28707
     - drawn, 243.8 by 117.75 um (LVS)
   * - tdc_bias
     - 8384
     - drawn, 135.1 by 62.06 um (LVS)
   * - tdc_grid
     - 4957
     - drawn, 66.8 by 74.2 um (LVS)
   * - tdc_line_start
     - 2893
     - drawn (LVS)
   * - tdc_line_stop
     - 1122
     - drawn (LVS)
   * - tdc_arm
     - 119
     - drawn, 13.1 by 9.1 um (LVS)
   * - tdc_ctrl
     - 2545
     - routed core (flow), 738 um^2 of cells

12 Power and noise
==================

The analog blocks draw 2.46 mW at 200 MS/s at tt, averaged over the 18
back-to-back conversions of the transfer bench on the extracted blocks,
against a limit of 3 mW. They draw 1.87 mW at ss_cold and 3.28 mW at
ff_hot (sign-off run of commit ed7921c). The split by block is given in
section 5. The bias draws 88 uA at tt (0.16 mW) instead of 327 uA, and
the stages' energy changed little with the fast reset (design note
2.14).

ngspice has no periodic noise analysis and its devices are silent in a
transient, so the single-shot jitter is an estimate from .noise and not
a simulated figure. The drain current noise of one stage's switch and
starving device, biased at the conversion's VBN with the drain at VDD/2,
is integrated over the stage's starved window, and over the stack
current it gives the stage's timing jitter. Stages are taken as
independent, so a threshold at (i, j) carries i + 1 start and j + 1 stop
stages. ``make record-jitter`` runs the estimate outside CI, and its
figures are given in the following table (schematic lines and bias,
make records on commit 2ec9952, not made again on the drawn lines,
whose stage current is higher).

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure (estimate)
     - tt
     - ss_cold
     - ff_hot
   * - Starved window, start and stop stage (ps)
     - 41.2, 30.6
     - 50.3, 37.0
     - 37.6, 28.0
   * - Stack current at VDD/2 (uA)
     - 446
     - 375
     - 484
   * - Jitter of one start and one stop stage (fs)
     - 46, 40
     - 53, 46
     - 49, 42
   * - Jitter of T15, six start and three stop stages (fs)
     - 132
     - 152
     - 139
   * - Jitter of the worst threshold, T12 (fs)
     - 138
     - 159
     - 145
   * - Jitter of the worst threshold (over 20 ps)
     - 0.0069
     - 0.0079
     - 0.0073

The worst threshold is T12 at (5, 3), whose jitter is below 0.01 LSB
at every corner, so the converter's noise is set by its 20 ps
quantisation.

13 Changes from the 45 nm design
================================

Drivane ports the two-dimensional Vernier TDC of the 45 nm polar-receiver
converter described in "A 3.8 mW Sub-Sampling Direct RF-to-Digital
Converter for Polar Receiver Achieving 1.94 Gb/s Data Rate with 1024-APSK
Modulation" (section Architecture and Implementation, Fig. 4). That TDC ran
from 1.1 V with a 2 ps step in a 5-bit mode and a 5 ps step in a 4-bit
mode. Only the TDC is ported.

The step is coarser. Most of a 60 ps stage of these lines is the fixed
delay of its inverters at tt (lines bench, design notes 2.9 and 2.10), so the 20 ps step is reached by stages of 80 and 60 ps whose
difference is the step. A 5 ps step would need a stage difference that
the mismatch of these devices does not hold across the grid.

Only the 4-bit mode is built. The 5-bit mode needs a second arbiter
arrangement and a finer step, and is left for a later version.

The arbiter is sized for SKY130. Its input pair and cross-coupled pairs
are 2 um wide, so that the wiring of the drawn cell weighs less against
their capacitance, and each decision node drives an
inverter ahead of the set-reset latch, because a latch directly on the
decision nodes loaded them by its held state and moved the arbiter's
offset by about 1.3 ps with the previous decision (grid bench at tt,
schematic, first cut of the arbiter). The latch (2.8 um stacked PMOS
over 1.0 um NMOS) and the 2.8/1.4 um output buffer are sized for the
late decision of the top row, whose Q line runs down the whole grid
(design notes 3.5 and 3.7).
