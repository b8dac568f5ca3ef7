<!-- ------------------------------------------------------------------
     README.md  Drivane 4-bit two-dimensional Vernier TDC
     ------------------------------------------------------------------ -->

# Drivane

Drivane is a 4-bit two-dimensional Vernier time-to-digital converter on
SKY130 with a 20 ps step, a 320 ps range and one conversion every 5 ns
(200 MS/s). It timestamps the returns in each column of a time-of-flight
imaging sensor, from 1.62 to 1.98 V and -20 to 85 C. START and STOP
launch two current-starved delay lines with stages of 80 and 60 ps, and a
6 by 4 grid of dynamic latch arbiters compares their taps, so that the 15
thresholds (4i - 3j + 1) LSB come from only ten taps. A bubble-correcting
encoder in SystemVerilog turns the grid into the code. The datasheet is
[doc/datasheet.rst](doc/datasheet.rst).

## Block diagram

```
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
```

## Results

Every analog block is drawn from the kit's device generators and signed
off on its extraction. The figures in the following table come from the
`signoff run` that `.ci/run` made on a clean clone of commit 5954481,
and each row names its source in the last column. Extracted means every
analog block (bias, both lines, ARM buffer and arbiter grid) extracted
from its own layout (capacitance only), with the drawn top-level wires
of the assembled core as loads in `benches/tdc_blocks.inc` and the
control logic in Verilator through d_cosim. Core means the assembled core
extracted whole. Model means the timed model in Icarus, with its
parameters from block runs on the same extracted blocks at the same
corner. Flow means tdc_ctrl routed by the stock OpenROAD flow.

| Figure | Limit | tt | ss_cold | ff_hot | Bench, source |
|---|---|---|---|---|---|
| Wrong codes in 18 conversions at 200 MS/s | 0 | 0 | 0 | 0 | transfer, extracted |
| Step (ps) | 13 to 28, and 19 to 21 at tt | 19.56 | 26.70 | 15.60 | transfer, extracted |
| DNL, least and greatest (LSB) | +-0.5 at tt | -0.04, +0.05 | -0.10, +0.09 | -0.12, +0.12 | transfer, extracted |
| INL, least and greatest (LSB) | +-1 at tt | -0.01, +0.08 | 0.00, +0.15 | 0.00, +0.14 | transfer, extracted |
| Code valid after STOP (ns) | 3.5 | 2.18 | 2.46 | 2.05 | transfer, extracted |
| Reset margin before the next START (ps) | 0 or more | 517 | 142 | 676 | transfer, extracted |
| Last decision before CLK falls (ps) | 150 or more (own) | 536 | 216 | 697 | transfer, extracted |
| Last decision before CLK falls, START late, Q rising and falling at T15 (ps) | 150 or more (own) | 495, 428 | 131, 20 | 664, 622 | core, core |
| Analog power at 200 MS/s (mW) | 3 at tt | 2.91 | 2.23 | 3.80 | transfer, extracted |
| Mismatch samples with no missing code | 19 of 20 | | 20 of 20 | | codes, extracted |
| Narrowest code over 20 samples (LSB) | 0.3 in 19 of 20 (own) | | 0.78 to 0.93 | | codes, extracted |
| t1, t2 (ps) | | 78.42, 58.59 | 106.99, 79.95 | 62.75, 46.89 | lines, extracted |
| t1/t2 error (%) | +-1.5 (own) | +0.38 | +0.37 | +0.37 | lines, extracted |
| t1/t2 sigma, 20 samples (%) | 1 (own) | 0.68 | 0.84 | 0.58 | lines, extracted |
| Worst tap spacing, least to greatest sample (%) | 5 in 19 of 20 (own) | 0.9 to 4.1 | 1.4 to 4.7 | 1.0 to 3.8 | lines, extracted |
| Arbiter decision, 2 ps apart (ps) | 1000 (own) | 359 | 606 | 270 | grid, extracted |
| Largest model threshold error (LSB) | 0.5 | 0.051 | 0.112 | 0.064 | model, model against extracted |
| Model DNL from the tap run, arbiters ideal, least and greatest (LSB) | +-0.5 (own) | -0.04, +0.04 | -0.05, +0.05 | -0.04, +0.05 | model_blocks, model |
| Logic bench, failed checks | 0 | 0 of 418 | | | logic, model |
| Unknown outputs after reset (bits) | 0 | 0 | | | logic, model |
| Setup and hold slack, worse of slow and fast (ns) | 0 or more | 0.0875, 0.1383 | | | flow |
| Routing and design-rule violations | 0 | 0 | | | flow |

Every locked row of the specification is met at every corner on the
extracted blocks. The held trim code is 11 (TRIM3..TRIM0 = 1011), found
by the trim bench as the code whose step lies nearest 19.6 ps at tt
(19.58 ps in the trim bench of the same run). The target sits below
20 ps because the step at ss_cold is about 1.36 times the step at tt,
and it keeps the step at ss_cold 1.30 ps inside 28 ps. The trim moves
the step at tt from 21.24 ps (code 0) to 19.24 ps (code 15), by 0.08 to
0.23 ps a code (`make record-trim` on the extracted blocks, commit
400cc8a). Two figures lie near their limits and are stated here
plainly:

- The analog power at tt is 2.91 mW against 3 mW, and far above the
  plan's 1 mW budget, because the stages were made faster and wider to
  hold t2 = 60 ps with the drawn wires (design note 2.10).
- Under mismatch at ss_cold the step of the codes bench spreads from
  25.88 to 27.49 ps over its 20 samples, and the lines bench's t1 - t2
  from 25.36 to 29.10 ps, with 2 of its 20 samples above 28 ps. The step
  row is held on the circuit without mismatch, and the plan's step
  budget of 15.5 to 26 ps over the corners is missed at ss_cold.

Two own rows stay open in [signoff/pending](signoff/pending), which CI
prints, each with `out_of_reach` and three recorded attempts in
signoff/attempts/:

- step_margin, the step at least 1.5 ps inside its limits at both
  temperature ends: 27.09 ps at ss, 1.62 V, 85 C against 26.5 ps (design
  note 2.9).
- decision_margin of the assembled core: with START late in its window
  and Q52 falling 0.1 LSB below T15, Q settles only 20 ps before CLK falls
  at ss_cold against 150 ps (design note 3.7). The transfer bench, which
  approaches T15 only from a Q that is already 0, gives 216 ps.

The crossed-corner item crossing_bias_current stays in the pending list
as before. Its crossings were not run again on the drawn blocks.

## Drawn blocks

Each drawn block has a configuration of kind analog with zero DRC errors
in the kit's KLayout deck and in Magic, an LVS match and one row
simulated on its extraction at the three corners, as given in the
following table (same CI run).

| Configuration | Area from LVS (um^2) | Row | tt | ss_cold | ff_hot | Verdict |
|---|---|---|---|---|---|---|
| tdc_bias | 8384 | smallest trim step (%), 0.5 or more | 2.75 | 2.34 | 3.02 | SIGNOFF PASS |
| tdc_line_start | 2495 | tap spacing error (%), 5 or less | 1.17 | 0.86 | 1.28 | SIGNOFF PASS |
| tdc_line_stop | 1074 | tap spacing error (%), 5 or less | 0.77 | 0.55 | 0.75 | SIGNOFF PASS |
| tdc_arm | 92 | ARM delay from CLK (ps), 250 or less | 154 | 208 | 128 | SIGNOFF PASS |
| tdc_grid | 4957 | decision 2 ps apart (ps), 1000 or less | 359 | 606 | 270 | SIGNOFF PASS |
| tdc_core | 27894 | decision margin (ps), 150 or more | 428 | 20 | 622 | SIGNOFF OPEN |

In the same run the assembled core measures 239.6 by 116.42 um, matches
its schematic in LVS (836 devices, 33 ports) and has a LEF abstract. Its picture is
doc/tdc_core_layout.png.

The lines were first extracted with the sizes of their schematic and
were much slower, as given in the following table (lines bench at tt).
The first row is a `signoff sim` run on commit 3dae774 with the lines as
schematics, the second a `signoff sim` run on commit 6689692 with the
lines drawn, both outside CI, and the third the CI run of commit
5954481. The stages were set again on the extraction in between (design
note 2.10).

| Lines at tt | t1 (ps) | t2 (ps) | t1/t2 error (%) | Step t1 - t2 (ps) |
|---|---|---|---|---|
| Schematic, no inner wire, code 10 | 80.10 | 60.27 | -0.32 | 19.83 |
| Drawn, schematic sizes, code 10 | 115.23 | 79.06 | +9.32 | 36.17 |
| Drawn, stages set again, code 11 | 78.42 | 58.59 | +0.38 | 19.83 |

## Release runs

`signoff run --release` was run on every configuration on a clean clone
of commit 400cc8a, four configurations at a time. Their last lines are
given in the following table.

| Configuration | Last line |
|---|---|
| drivane | `SIGNOFF OPEN drivane (not signed off): 2 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals` |
| tdc_arm | `SIGNOFF PASS tdc_arm: 5 passed; not applicable: lef, rebuilt, goals, faults` |
| tdc_bias | `SIGNOFF PASS tdc_bias: 6 passed; not applicable: lef, rebuilt, goals` |
| tdc_core | `SIGNOFF OPEN tdc_core (not signed off): 5 passed; open: spec; not applicable: rebuilt, goals, faults` |
| tdc_grid | `SIGNOFF PASS tdc_grid: 6 passed; not applicable: lef, rebuilt, goals` |
| tdc_line_start | `SIGNOFF PASS tdc_line_start: 6 passed; not applicable: lef, rebuilt, goals` |
| tdc_line_stop | `SIGNOFF PASS tdc_line_stop: 5 passed; not applicable: lef, rebuilt, goals, faults` |

Both OPEN verdicts are the out-of-reach own rows above, which a release
lets stand, printed as unmet.

## Use

Two commands build and check everything from a clean clone, and two more
make the long records and the datasheet's plots:

```
make test       # builds the cosimulation library and every layout, runs the own tests
make signoff    # signoff run on every configuration in signoff/, side by side
make records    # long records on the model, outside CI (signoff/records/)
make plots      # the datasheet's plots from a sign-off run and the records
```

`.ci/run` installs what the tests import, runs both and prints
`signoff/pending`. `make` alone builds `build/tdc_ctrl_cosim.so`, the
control logic for ngspice's d_cosim, with `ngspice vlnggen`, and every
drawn block in `build/layout/` with Magic (`make layout`): the grid, both
lines, the bias, the ARM buffer and the assembled core with its LEF.
Each GDS depends on the schematics that its script reads.
`doc/plot_layout.py` draws the core's picture from its GDS.

## Tools

The project needs these tools of the machine image:

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off, with its DRC, LVS and extraction. Only a last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failure is on the pending list. |
| ngspice 45 | Every bench, with KLU and d_cosim |
| Verilator, through `ngspice vlnggen` | The control logic inside the transistor benches |
| Magic | Every drawn block and the assembled core, from the kit's device generators |
| KLayout's Python module (`$PYTHON_EXE`) | The layout pictures in doc/ |
| Icarus Verilog | The control logic's own testbench, the timed model and the logic bench |
| OpenROAD flow scripts, OpenROAD and Yosys (`$FLOW_HOME`) | The flow of tdc_ctrl on sky130hd |
| Python 3 with pytest | Post scripts, the model, logic and flow benches' scripts and their tests |
| matplotlib (outside CI, installed by pip) | The datasheet's plots |

Icarus under d_cosim runs only in the first analysis of an ngspice
process, and the transfer and codes decks run many analyses, so those
decks take the control logic through Verilator (see the design notes).

## Benches

The benches and their time per run are given in the following table.
Each time is a run's wall time in the `signoff run` that `.ci/run` made
on a clean clone of commit 5954481, which ran every configuration side
by side on 8 cores with one ngspice thread a run, so a time is at least
the run's CPU time and includes waiting for a core.

| Bench | Configuration | What it runs | Time a run (s) |
|---|---|---|---|
| transfer | drivane | Prediction conversion, threshold search (32 conversions), 18 conversions back to back | tt 1034, ss_cold 1144, ff_hot 981 |
| model | drivane | Tap run, arbiter sweep (6 or more skews), model thresholds in Icarus, 2 ps transistor bracket for each of 15 thresholds | 366 to 533 |
| codes | drivane | Prediction, one conversion a code centre, bisection for a code not seen | 178 to 407 a sample, 259 on average (20 samples at ss_cold) |
| lines | drivane | Both lines launched together into the armed grid | 15 to 30 (75 runs: corners, both supply and temperature ends, 20 samples a corner) |
| bias | drivane, tdc_bias | Operating point at all 16 trim codes | 2 to 4 |
| grid | drivane, tdc_grid | ARM and the extracted grid from tap drivers, offset bisection, two periods | 80 to 108 (drivane), 270 to 275 (tdc_grid) |
| model_blocks | drivane | Tap run and the model's thresholds, arbiters ideal | 27 to 32 |
| trim | drivane | Bisection over the trim codes at tt | 101 |
| logic | drivane | Logic bench in Icarus | under 1 |
| flow | drivane | Stock OpenROAD flow of tdc_ctrl and a timing run at each corner | 119 |
| core | tdc_core | Tap run, T15 bisected to 1 ps, two periods at T15 +- 0.1 LSB with START late, on the whole extracted core | 298 to 315 |
| arm | tdc_arm | ARM buffer into the grid's schematic | 41 to 43 |
| line_start, line_stop | tdc_line_start, tdc_line_stop | One line into its arbiters' inputs | 46 to 56 |

In that run the benches of signoff/drivane.toml took 26.1 minutes and
its four planted faults 51 s. The whole of `.ci/run` took 27.4 minutes
on 8 cores, and 29.6 and 32.4 minutes in two later runs of the same
circuits on the same machine, so the 30-minute aim is not always met. The transfer runs set the length, about 18 minutes each on
the extracted blocks against 12 on the schematic lines.

## Planted faults

Each planted fault is a patch in tests/faults, which sign-off applies to
a copy of the project. A fault on a drawn block rebuilds the layout
(`make layout`), so that the drawn block carries it. Each is caught in
the run named above as the following table gives.

| Patch | Slip | Caught by |
|---|---|---|
| bias_swapped_weights.patch | Trim legs with their binary weights swapped, drawn so | caught by spec:bias_trim_monotonic: -9.29 % (at least 0.5) at ff_hot; 3 values from -9.29 to -7.23, 3 outside (drivane and tdc_bias) |
| line_wide_starver.patch | The starving device of start stage 2 drawn at twice its width | caught by spec:line_spacing: 11.98 % (at most 5) at ff_hot; 3 values from 9.12 to 11.98, 3 outside (and by line_start_spacing in tdc_line_start) |
| line_wide_starver.patch | The same patch, judged on the model | caught by spec:model_dnl: -0.52 LSB (at least -0.5, at most 0.5) at ff_hot; 6 values from -0.52 to 0.47, 2 outside |
| ctrl_priority_decoder.patch | A priority decoder in place of the bubble-correcting encoder | caught by spec:logic_bench: 12 checks (at most 0) at tt |
| grid_arm_via_cut.patch | A cut via on the ARM route to one column (tdc_grid) | caught by lvs:tdc_grid: 302 nets in the layout, 301 in the schematic; port ARM lacks 6 nfet_01v8 gate, 24 pfet_01v8 gate |

The model's catch of the starver is narrow: the model's DNL passes 0.5
LSB by 0.02 LSB at ff_hot, where it reached 0.71 LSB on the schematic
lines, because the drawn stage's 12 um starvers make a doubled one a
smaller share of the stage.

The records of `make records` run outside CI, from
signoff/records/drivane_records.toml: model_record (the model bench with
a 0.1 ps sweep at each corner), model_mismatch (the same at ss_cold for
20 samples), trim_record (the step at every trim code at tt) and jitter
(the .noise estimate at each corner). The trim record was made again on
the extracted blocks (commit 400cc8a). The other three were last made on
commit 2ec9952, before the blocks were drawn, and have not been made
again.

## Files

| Folder | Contents |
|---|---|
| spice/ | One subcircuit a block; tdc_core holds only the blocks' instances |
| layout/ | Magic scripts of every drawn block and of the assembled core, and their shared procedures (draw.tcl) |
| benches/ | ngspice decks, their shared includes (the core's blocks and top-level wires in tdc_blocks.inc), post scripts and the trim search |
| rtl/ | tdc_ctrl |
| model/ | Timed model of the analog core |
| tb/ | Testbench of tdc_ctrl, the logic bench, the model's threshold and sweep bench, and the cosimulation wrapper |
| flow/ | OpenROAD configuration, constraint and flow script of tdc_ctrl |
| signoff/ | drivane.toml, one configuration a drawn block and the core, the locked limits, the pending list, the records of the out-of-reach rows in signoff/attempts/, and the records configuration in signoff/records/ |
| doc/ | Datasheet, design review, design notes, the plots with their scripts |
| tests/ | Own tests, planted faults in tests/faults |
