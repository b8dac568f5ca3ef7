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

2 Blocks
========

The core is built from the blocks in the following table. Each analog
block is a hand-written ngspice subcircuit under ``spice/``.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Block
     - Function
   * - tdc_bias
     - (VDD - VGS)/R from a 166 um sky130_fd_pr__res_high_po resistor into
       a low-Vt diode, 24 fixed and 1, 2, 4 and 8 trimmed mirror units,
       and four separate 0.42/0.15 um VBN diodes, with 9.6 pF of MIM
       decoupling on VBN.
   * - tdc_line_start
     - Launch buffer, six starved stages and a dummy stage, and a reset
       pull-up on every starved node driven when IN falls. A stage is a
       low-Vt switch above a 6.6/0.5 um starving device, a 6/3 um fast
       inverter, and a two-inverter tap buffer fed from the fast node.
       Scaled copies of each node's gate and drain loads give the stage
       4/3 of the stop stage's delay.
   * - tdc_line_stop
     - The same launch buffer and stage without the added loads, four
       stages and a dummy stage, with tap buffers sized for six arbiters.
   * - tdc_arm
     - Two-stage tapered buffer from CLK to the 24 arbiter tails and
       precharge gates.
   * - tdc_grid
     - 24 StrongARM-type arbiters (tdc_arbiter), each followed by an
       inverter on each decision node and a NOR set-reset latch that holds
       Q through the precharge, and an output buffer for the column line.
       Drawn in Magic (layout/tdc_grid.tcl) and checked by DRC and LVS in
       its own configuration.
   * - tdc_front
     - Bias, both lines and the ARM buffer with the estimated wires from
       them to the grid's edge.
   * - tdc_core
     - Top level of the analog core, tdc_front and tdc_grid.
   * - tdc_ctrl
     - Bubble-correcting encoder and conversion registers (SystemVerilog).

The arbiter grid is drawn by a Magic script from the kit's device
generators, as a 6 by 4 array of one arbiter cell in one orientation
with a dummy cell at each end of every row. Each start tap runs along
its row on metal4, each stop tap down its column on metal3, ARM reaches
every tail from a spine over the top row, and the Q outputs leave on the
bottom edge. The grid measures 66.8 by 74.2 um (4957 um^2 from LVS), and
is shown in the following figure, drawn by ``doc/plot_layout.py`` from
the GDS that ``make layout`` builds.

.. figure:: tdc_grid_layout.png
   :width: 70%

   The drawn arbiter grid (layout, drawn by doc/plot_layout.py from the
   GDS that make layout builds from layout/tdc_grid.tcl of commit
   fe5f2a5).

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
     - 200 MHz conversion clock, high for at least 2.4 ns
   * - START, STOP
     - in
     - Interval edges, rising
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

One conversion takes one period of CLK. ARM follows CLK high through
tdc_arm and releases the arbiters' precharge. START must rise between 0.3
and 1.0 ns after the rising CLK edge, and STOP follows by the interval.
Both stay high for at least 1 ns and fall at least 1 ns before the next
rising CLK edge. The arbiters decide as the taps arrive, and each NOR
latch holds its decision after CLK falls and the arbiters precharge. CODE
and NEG are valid a fixed logic delay after the last decision, with no
clock in the path. The code valid time is the Q settling time measured on
transistors plus the encoder bound B_enc = 1.5 ns.

The timing that the benches apply is given in the following table, in ns
from the rising CLK edge.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Event
     - Time (ns)
   * - START rises
     - 0.3 to 1.0
   * - STOP rises
     - START + dt
   * - CLK falls, arbiters precharge, Q held
     - 2.4 or later
   * - START and STOP fall
     - 2.5 to 4.0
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

4.4 Trim
--------

The trim code is chosen once at the typical corner for a 20 ps step and
is then held at every corner. Codes 0 to 15 set the line current from
0.78 to 1.19 of its value at code 8 (bias bench at tt). The current acts
on the starved third of each stage only, so the step at typical moves
from 21.4 ps at code 0 to 19.6 ps at code 15, about 0.12 ps a code (trim
bench at tt, step taken as (T15 - T1)/14 from the tap delays). The held
code is 10, whose step lies nearest 20 ps. All figures are from
the sign-off run that .ci/run made on a clean clone of commit fe5f2a5,
with the bias and lines as schematics and the grid extracted.

4.5 Matching
------------

The spread over fixed-seed mismatch samples is given in the following
table, from the sign-off run that .ci/run made on a clean clone of
commit fe5f2a5, with the arbiter grid extracted. The lines bench runs 20
samples at each corner, and the codes bench 20 samples at ss_cold with
the trim held. The threshold sigma and the DNL sigma come from each
codes sample's predicted thresholds, normalised to that sample's own end
points.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure over 20 samples
     - tt
     - ss_cold
     - ff_hot
   * - Step t1 - t2 (lines), least to greatest (ps)
     - 18.91 to 20.61
     - 25.24 to 27.75
     - 15.66 to 16.97
   * - t1/t2 sigma (percent)
     - 0.65
     - 0.84
     - 0.52
   * - Worst tap spacing, least to greatest sample (percent)
     - 1.0 to 3.4
     - 1.2 to 4.3
     - 1.1 to 3.4
   * - Threshold sigma after end-point fit, largest (ps)
     -
     - 2.42
     -
   * - DNL sigma of a code, largest (LSB)
     -
     - 0.12
     -
   * - Narrowest code, least to greatest sample (LSB)
     -
     - 0.75 to 0.94
     -
   * - Worst INL of a sample, largest magnitude (LSB)
     -
     - 0.22
     -
   * - Samples with no missing code
     -
     - 20 of 20
     -

5 Changes from the 45 nm design
===============================

Drivane ports the two-dimensional Vernier TDC of the 45 nm polar-receiver
converter described in "A 3.8 mW Sub-Sampling Direct RF-to-Digital
Converter for Polar Receiver Achieving 1.94 Gb/s Data Rate with 1024-APSK
Modulation" (section Architecture and Implementation, Fig. 4). That TDC ran
from 1.1 V with a 2 ps step in a 5-bit mode and a 5 ps step in a 4-bit
mode. Only the TDC is ported.

The step is coarser. About two thirds of a 60 ps stage of these lines
is the fixed delay of its inverters at tt (lines bench, schematic, design
note 2.9), so the 20 ps step is reached by stages of 80 and 60 ps whose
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
schematic, first cut of the arbiter). The latch (1.68 um stacked PMOS
over 1.0 um NMOS) and the 2.8/1.4 um output buffer are sized for the top
row, whose Q line runs down the whole grid, so that the last Q settles
at least 150 ps before CLK falls at ss_cold (design note 3.5).
