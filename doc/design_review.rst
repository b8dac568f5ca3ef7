.. ------------------------------------------------------------------
.. design_review.rst  Findings of the plan reviews and their cover
.. ------------------------------------------------------------------

=========================
Drivane design review
=========================

1 Method
========

The plan was reviewed before design work by reviewers who had only the
specification and the plan. They worked concrete cases through it at the
worst corner with real loads, recomputed its budgets and reported only
faults that they could show with a failing case. A second reading of the
plan added the cases SR-1 to SR-3, a review of the first circuit the
cases R1-1 to R1-7, a review of the built specification and of the
plan for the drawn core the cases R2-1 to R2-7, and a review of the
drawn core and of the plan for the 5-bit mode the cases R3-1 to R3-7.
R2-8 was found by the drawn core's own bench. The CI run named in rows
DR-1 to R1-7 is the sign-off run that .ci/run made on a clean clone of
commit 2ec9952, with the arbiter grid extracted, in rows R2-1 to R2-7
the run on a clean clone of commit 5954481, with every analog block
extracted, and in rows R2-8 to R3-7 the run on a clean clone of commit
ed7921c. Every case that held is listed below with its fix and the test
or run that covers it. The covers of R3-1, R3-5 and R3-6 and part of
R3-2 and R3-4 belong to the 5-bit mode and are not built yet. The step
margin of R1-3 and the bias current at the crossing of R1-7 stay open
in ``signoff/pending``, each with three recorded attempts, and the CPU
time of R3-3 is not met.

2 Findings
==========

The findings of both reviews are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - CODE waited for a falling-edge register and an adder-tree ones
       count, so it settled 4 to 6 ns after STOP at ss against 3.5 ns.
     - serious
     - The encoder works combinationally on the held Q bits (majority,
       one-hot, OR to binary). The code valid time is the Q settling
       measured on transistors plus B_enc = 1.5 ns, which the flow holds
       from q to code and neg.
     - transfer ``valid_ns`` at every corner, read at CODE through
       d_cosim, and the flow's ``setup_slack_ns`` on the B_enc path at
       the slow corner with the 5 percent derate (sign-off run of commit
       2ec9952).
   * - DR-2
     - START at 2.0 ns with no STOP left taps S4 and S5 after ARM fell,
       and the code read 9 instead of 15.
     - serious
     - START rises 0.3 to 1.0 ns after the rising CLK edge, and no clock
       edge sits in the CODE path.
     - transfer alternates START between both ends of the window and
       holds one conversion with no STOP, at every corner.
   * - DR-3
     - Tap P0 was the launch buffer output with the wrong polarity, and
       column 0 carried an extra offset of about -0.5 LSB.
     - serious
     - Every tap is the buffered starved node of a stage, so
       T(i, j) = (4i - 3j + 1) LSB, with NEG at (2, 3).
     - transfer prints each threshold minus its nominal. The lines bench
       holds the tap spacing.
   * - DR-4
     - A 3/4 current ratio gives t1/t2 of 1.22 to 1.26, DNL of +0.6 to
       +0.9 LSB at codes 4, 8 and 12 and a 13 ps step. The DNL of a
       ratio error e is about 9e.
     - serious
     - Both lines share one stage, and added load on the start stage's
       nodes sets whole-stage delays of 4/3, with a ratio budget of 1.5
       percent.
     - lines rows ``line_ratio`` at every corner and
       ``line_ratio_temperature`` at both temperature
       ends, and the post-script test in which +3 percent gives -0.27 LSB
       at codes 4, 8 and 12.
   * - DR-5
     - Scaled from the measured 7 s per 1.5 ns of 360 transistors,
       transfer ran 24 to 39 minutes a corner, past the run limit.
     - serious
     - Three corners, short conversions bracketed from the prediction
       and stopped at the decision, dummy cells with tied devices only,
       faults on short benches, and measured bench times.
     - The bench table in the README, from the CI run on 8 cores:
       transfer 11.1 to 12.3 minutes a corner, 19.7 minutes for every
       bench of signoff/drivane.toml and 23.1 minutes for the whole of
       .ci/run.
   * - DR-6
     - With one common arbiter offset the model never held a bubble, so
       a priority decoder passed the logic bench.
     - moderate
     - Per-position offsets in the model and driven q patterns with one
       and two bubbles (T1 to T6 and T8 set must read 7).
     - The logic bench around the model, whose per-position offsets make
       one and two bubbles, and the planted priority-decoder fault that it
       catches with 12 failed checks (sign-off run of commit 2ec9952).
   * - DR-7
     - res_xhigh_po gives 27.7 to 28.7 ps at ss_cold and 13.7 ps at
       ff_hot, outside 13 to 28 ps once trim steps are added.
     - moderate
     - sky130_fd_pr__res_high_po (+0.5e-3 /K).
     - bias bench current at every corner, and the step row.
   * - DR-8
     - A grid configuration of kind analog was held to need a locked
       limits file of its own name.
     - none
     - No change. A trial configuration without one passed the lock
       check.
     - signoff/tdc_grid.toml of kind analog, with no locked limits file,
       passes its lock check.
   * - SR-1
     - A common offset of every threshold (T1 = 45 ps, T15 = 325 ps)
       passes step, DNL, INL and code_errors, yet 322 ps reads 14.
     - serious
     - Two conversions sit at -0.1 and 16.1 measured steps from zero and
       must read 0 and 15 whatever the thresholds are. transfer also
       prints the common offset in LSB.
     - transfer ``code_errors`` at every corner.
   * - SR-2
     - START at 1.0 ns and dt above T15 at ss_cold let Q settle after
       ARM falls when CLK has a short high time.
     - serious
     - The minimum CLK high time is 2.4 ns and every transfer run uses
       it, with START alternating between 0.3 and 1.0 ns. The last Q
       settling before CLK falls is printed as a margin.
     - transfer ``code_errors`` and ``valid_ns`` at every corner, and the
       own row ``decision_margin`` (190 ps at ss_cold in the CI run).
   * - SR-3
     - A period without START repeated the held code with valid high.
     - serious
     - en is sampled at the edge that opens a period and qualifies it,
       and valid follows one edge later. A period without START must be
       run with en low.
     - The control logic's own testbench and the logic bench around the
       model (en low for a period gives valid low at the edge that closes
       it), in the sign-off run of commit 2ec9952.
   * - R1-1
     - Normalised to their own end points, 20 ss_cold samples gave a DNL
       sigma of 0.5 to 0.7 LSB and a narrowest code under 0.1 LSB in 10
       samples, against a 3 ps threshold sigma budget.
     - serious
     - Taps buffered from the fast node through a wide NMOS, a 6.6/0.5 um
       starving device, a 6/3 um fast inverter, and four VBN diodes in
       place of one (design notes 2.7 and 2.9). An own row holds the
       narrowest code at 0.3 LSB or more in 19 of 20 samples.
     - codes ``narrow_code_yield`` and ``missing_codes`` at ss_cold
       (CI run).
   * - R1-2
     - The lines under 20 samples gave a t1/t2 sigma of 3.4 to 5.1
       percent and a worst tap spacing of 6 to 46 percent.
     - serious
     - As R1-1. The random spacing error is 0.7 to 1.4 percent of a
       stage on the schematic grid, and no sample's worst spacing
       exceeds 4.3 percent in the CI run (design note 2.7).
     - lines ``line_ratio_spread`` and ``line_spacing_yield``, 20 samples
       at every corner (CI run).
   * - R1-3
     - The step at ss_cold lay 0.17 ps inside 28 ps, because t1/t2 drifted
       +2.5 percent there.
     - serious
     - One stage for both lines, the start stage with scaled copies of
       its nodes' gate and drain loads, so t1/t2 holds within 0.6
       percent (design note 2.8). The step is 26.80 ps at ss_cold
       (transfer) and 27.45 ps at ss, 1.62 V, 85 C (lines), which is
       inside 28 ps but not the 1.5 ps that the goal asks (design note
       2.9). The own row step_margin is open with three recorded
       attempts.
     - lines ``line_ratio``, ``line_ratio_temperature``,
       ``line_step_supply`` and ``line_step_temperature``, and transfer
       ``step`` (CI run).
   * - R1-4
     - With START late, Q settled 60 ps before CLK fell at ss_cold, and
       the grid's wiring would slow it.
     - moderate
     - Taps one inverter shorter, a compact symmetric arbiter cell with
       2.4 fF on each decision node, the ARM buffer sized for the drawn
       grid, and a faster latch with a 2.8/1.4 um output buffer for the
       top row's long Q line (design note 3.5). On the extracted grid the
       margin is 515, 190 and 677 ps at tt, ss_cold and ff_hot.
     - transfer ``decision_margin`` on the extracted grid (CI run).
   * - R1-5
     - Probes through tdc_core into the grid name no node once the grid
       is extracted.
     - moderate
     - The conversion benches place the core's blocks at their top level
       (design note 4.6), and tdc_core holds only their instances.
     - Every conversion bench on the extracted grid, whose ``.ic`` and
       probes start at the grid's own instance (CI run).
   * - R1-6
     - A 1 ps bisection with a 5 ps print step was never checked against
       a finer step.
     - minor
     - None needed. One threshold agrees within 0.06 ps with a 1 ps step
       and reltol = 1e-4 (design note 4.8).
     - A one-off run at tt, outside CI.
   * - R1-7
     - At ss, 1.98 V, -20 C the lines' t1/t2 drifted +1.92 percent,
       outside the 1.5 percent budget, and the crossings of the resistors
       and capacitors against the transistors were not run.
     - moderate
     - As R1-3. The lines, bias and grid benches were run once at the
       four supply and temperature crossings and the two passive
       crossings (design note 5). Every crossing holds the step, t1/t2
       (-0.67 percent at ss, 1.98 V, -20 C), the tap spacing and the
       grid's decision. The replica current at ss, 1.98 V, -20 C (735
       uA) lies above the own window of the bias_current row and stays
       open in the pending list with three recorded attempts (design
       note 5).
     - lines ``line_step_supply`` and ``line_step_temperature`` at every
       corner (CI run), and the one-off crossing runs outside CI.
   * - R2-1
     - The lines carried no wire on their inner nodes. A trial with 1.5
       fF on each starved and fast node moved t1/t2 by -2.6 to -3.1
       percent against the 1.5 percent budget.
     - serious
     - Both lines drawn (layout/tdc_line.tcl) and simulated extracted
       everywhere. The drawn lines carry 2.2 to 4.6 fF on each starved
       node and 4.9 to 8.5 fF on each fast node (design note 2.10).
     - lines ``line_ratio`` and ``line_ratio_temperature`` on the
       extracted lines (CI run).
   * - R2-2
     - Restoring 4/3 by the start stage's load alone would turn the wire
       delay into step (22.4 ps at tt, 30.0 ps at ss_cold).
     - serious
     - The stage current and drive were set again on the extraction
       first (3 um switch, 10.5 um fast pull-up, 12 um starver), then the
       start loads checked for 4/3. The reset devices were widened for a
       reset of 1.13 ns at ss_cold (design notes 2.10 and 2.11). The
       held code is 11 of 0 to 15, from a trim target of 19.6 ps.
     - transfer ``step``, ``step_trimmed`` and ``decision_margin``, trim
       ``trim_held`` (CI run).
   * - R2-3
     - One repeated stage cell matched neither netlist, and with no
       build step the faults on drawn blocks simulated the old GDS.
     - serious
     - Every device is drawn from its own instance's sizes, each GDS rule
       depends on the schematics its script reads, and each fault on a
       drawn block has ``build = "make layout"``. The starvers' column
       follows the line being drawn, so the doubled starver still fits
       (design note 2.12).
     - The faults check of signoff/drivane.toml, four of four caught
       (CI run).
   * - R2-4
     - tdc_front held ideal capacitors, which LVS refuses, and the lines
       bench saw no top-level wire.
     - serious
     - tdc_front is gone. tdc_core holds only instances, and the drawn
       top-level wires are loads in benches/tdc_blocks.inc, from the
       assembled core's extraction less its blocks'. The core has its own
       configuration with DRC, LVS, a LEF and the decision margin on the
       whole extracted core.
     - signoff/tdc_core.toml (CI run). Its row is met since R2-8.
   * - R2-5
     - With row 0 at the bottom, tap S0 needed a 60 um route and code 12
       narrowed to 0.71 LSB.
     - moderate
     - The grid's rows are relabelled with S0 at the top, where both
       lines begin, and every tap meets its row or column through a
       bridge of 0.3 to 1.2 fF.
     - lines ``line_spacing`` and transfer ``dnl`` on the extracted
       blocks (CI run).
   * - R2-6
     - The grid script's reader skipped every kind but nfet and pfet, and
       the MIMs were larger than the generator draws.
     - minor
     - One reader in layout/draw.tcl knows the five kinds used and stops
       on a device line it cannot read. The MIM is six 28.24 um units in
       the schematic and the layout.
     - LVS of tdc_bias and both lines (CI run).
   * - R2-7
     - Own rows could not stand at a release.
     - note
     - The own row step_margin (signoff/drivane.toml) carries
       ``out_of_reach`` with its three recorded attempts in
       signoff/attempts/. decision_margin of signoff/tdc_core.toml
       carried them too until R2-8 was met.
     - ``signoff run --release`` of every configuration, recorded in the
       README.
   * - R2-8
     - Found on the drawn core: with START late in its window, a Q that
       must fall at 0.1 LSB below T15 settled after CLK fell at ss_cold.
       The transfer bench approaches T15 only from a Q that is already 0.
     - serious
     - ARM is now held past CLK's fall (R3 rows below), and the margin
       is taken to ARM's fall at the grid, the edge that precharges.
       The latch's stacked PMOS stays 2.8 um and the launch pull-down
       3 um (design notes 3.7 and 3.9).
     - The core bench of signoff/tdc_core.toml at every corner, Q52
       rising and falling (CI run of commit ed7921c).
   * - R3-1
     - A load switched onto the stop stage for the 5-bit mode scales
       about 1.2 times from tt to ss_cold while the stage scales 1.34
       times, so t1/t2 in that mode is 1.1 to 1.5 percent off.
     - serious
     - Planned for the 5-bit mode: the stop stage's starver and fast
       inverter as seven legs, one turned off by MODE5.
     - Not built yet. The lines bench in both modes will hold 8/7
       within 0.5 percent.
   * - R3-2
     - Scaled from the 4-bit split, the 5-bit mode needs 3.8 to 4.2 mW
       against 3 mW.
     - serious
     - In part: the bias draws 88 uA instead of 327 uA at tt, and the
       core's split is recorded by block (README). The stage's energy
       changed little (design note 2.14). The 5-bit power row is still
       to come.
     - power bench of signoff/records/drivane_records.toml at tt, and
       transfer ``power`` (CI run of commit ed7921c).
   * - R3-3
     - With 1.6 times the devices, CI would take 280 to 330 CPU-minutes
       against 207 today and a 30-minute aim on 8 cores.
     - serious
     - Not met. Device bypass with a tighter reltol in every
       configuration, shorter code-centre and line runs, the grid bench
       run once instead of twice, and a shorter model tap run (design
       note 4.16). The run still took 245.9 CPU-minutes and 34.6 minutes
       on 8 cores, more than before, because the held ARM and the fast
       reset add devices and the cosimulated decks pay for the tighter
       reltol.
     - The clean-clone run of commit ed7921c, timed with
       /usr/bin/time and recorded in the README.
   * - R3-4
     - A change of MODE5 is not flagged, and VBN recovers slowly once the
       bias current is cut.
     - moderate
     - Measured for the 4-bit mode: VBN's excursion during a conversion
       is set by the charge on the 9.6 pF MIM and not by the diode's gm,
       and 0.07 mV is left at the next launch at tt. The mode register
       and valid's hold-off come with the 5-bit mode.
     - lines ``vbn_kick`` at every corner (CI run of commit ed7921c).
       The recovery row after a MODE5 step is not built yet.
   * - R3-5
     - Unarmed arbiters load the 4-bit taps less than armed ones.
     - moderate
     - Planned for the 5-bit grid: ARM arms the four 5-bit arbiters on
       live 4-bit taps, and the five unused positions are load dummies.
     - Not built yet.
   * - R3-6
     - The 5-bit boundary sigma over 13 stages is about 0.42 LSB at
       ss_cold against 0.3.
     - minor
     - Planned for the 5-bit mode: matching devices sized for the 7/6
       stop stage, and the VBN capacitor set from a kickback
       measurement.
     - Not built yet.
   * - R3-7
     - The 4-bit step budget of 26 ps at ss_cold disagrees with the
       measured 26.7 ps.
     - minor
     - The budgets take the measured extracted figures. The step at
       ss_cold is 27.46 ps at the held code 9 (transfer), inside the
       specification's 28 ps.
     - transfer ``step`` at every corner (CI run of commit ed7921c).
