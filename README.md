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
off on its extraction. ARM stays high for a hold time after CLK falls,
START and STOP fall 3.0 to 4.0 ns after the rising CLK edge, and both
lines return to rest at once when their input falls (datasheet section
4.1). The figures in the following table come from the `signoff run`
that `.ci/run` made on a clean clone of commit ed7921c, and each row
names its source in the last column. The clean-clone run of commit
e36574b, which reads the bias's supply current at the held code, gave
the same figures and 88.2 uA for that current. Extracted means every analog block
(bias, both lines, ARM buffer and arbiter grid) extracted from its own
layout (capacitance only), with the drawn top-level wires of the
assembled core as loads in `benches/tdc_wires.inc` and the control
logic in Verilator through d_cosim. Core means the assembled core
extracted whole. Model means the timed model in Icarus, with its
parameters from block runs on the same extracted blocks at the same
corner. Flow means tdc_ctrl routed by the stock OpenROAD flow.

| Figure | Limit | tt | ss_cold | ff_hot | Bench, source |
|---|---|---|---|---|---|
| Wrong codes in 18 conversions at 200 MS/s | 0 | 0 | 0 | 0 | transfer, extracted |
| Step (ps) | 13 to 28, and 19 to 21 at tt | 19.56 | 27.46 | 15.47 | transfer, extracted |
| DNL, least and greatest (LSB) | +-0.5 at tt | -0.06, +0.10 | -0.09, +0.06 | -0.11, +0.08 | transfer, extracted |
| INL, least and greatest (LSB) | +-1 at tt | -0.02, +0.08 | 0.00, +0.10 | -0.02, +0.14 | transfer, extracted |
| Code valid after STOP (ns) | 3.5 | 2.18 | 2.47 | 2.05 | transfer, extracted |
| Lines and arbiters at rest before the next ARM rise (ps) | 0 or more, and 500 or more (own) | 764 | 650 | 804 | transfer, extracted |
| Last Q settled before ARM falls (ps) | 150 or more (own) | 1057 | 991 | 1097 | transfer, extracted |
| Last Q settled before ARM falls, START late, Q52 rising and falling at T15 (ps) | 150 or more (own) | 1007, 958 | 914, 820 | 1066, 1021 | core, core |
| Analog power at 200 MS/s (mW) | 3 at tt | 2.46 | 1.87 | 3.28 | transfer, extracted |
| Mismatch samples with no missing code | 19 of 20 | | 20 of 20 | | codes, extracted |
| Narrowest code over 20 samples (LSB) | 0.3 in 19 of 20 (own) | | 0.79 to 0.93 | | codes, extracted |
| t1, t2 (ps) | | 78.58, 59.07 | 110.41, 82.98 | 62.43, 46.93 | lines, extracted |
| t1/t2 error (%) | +-1.5 (own) | -0.23 | -0.22 | -0.23 | lines, extracted |
| t1/t2 sigma, 20 samples (%) | 1 (own) | 0.55 | 0.57 | 0.57 | lines, extracted |
| Worst tap spacing, least to greatest sample (%) | 5 in 19 of 20 (own) | 1.1 to 4.1 | 1.0 to 5.1 | 1.3 to 4.1 | lines, extracted |
| Last tap low after its input falls (ps) | 600 or less (own) | 369 | 527 | 308 | lines, extracted |
| VBN's largest excursion in a conversion (mV) | 10 or less (own) | 2.70 | 1.90 | 3.84 | lines, extracted |
| Arbiter decision, 2 ps apart (ps) | 1000 (own) | 359 | 602 | 270 | grid (tdc_grid), extracted |
| Largest model threshold error (LSB) | 0.5 | 0.051 | 0.109 | 0.064 | model, model against extracted |
| Model DNL from the tap run, arbiters ideal, least and greatest (LSB) | +-0.25 (own) | -0.06, +0.06 | -0.06, +0.04 | -0.06, +0.09 | model_blocks, model |
| Bias supply current at the held code (uA) | 100 or less at tt (own) | 88.2 | | | bias, extracted |
| Logic bench, failed checks | 0 | 0 of 418 | | | logic, model |
| Unknown outputs after reset (bits) | 0 | 0 | | | logic, model |
| Setup and hold slack, worse of slow and fast (ns) | 0 or more | 0.0875, 0.1383 | | | flow |
| Routing and design-rule violations | 0 | 0 | | | flow |

Every locked row of the specification is met at every corner on the
extracted blocks, and every own row but step_margin. The held trim code
is 9 (TRIM3..TRIM0 = 1001), found by the trim bench as the code whose
step lies nearest 19.6 ps at tt (19.61 ps in the trim bench of the same
run). The trim moves the step at tt from 20.64 ps (code 0) to 19.18 ps
(code 15). Four figures lie near their limits and are stated here
plainly:

- The step at ss_cold is 27.46 ps, 0.54 ps inside 28 ps, against
  26.70 ps before this change. The lines' fast inverter was narrowed
  from 10.5 to 8 um, and t2 now grows 1.405 times from tt to ss_cold
  instead of 1.365 (design note 2.14).
- Under mismatch at ss_cold, with every sample at the held code 9, the
  step of the codes bench spreads from 26.19 to 29.02 ps over its 20
  samples, with 8 samples above 28 ps, and the lines bench's t1 - t2
  from 26.00 to 29.60 ps. The t1 sigma at ss_cold is 2.8 ps against
  1.33 ps before, because the bias now has one VBN diode in place of
  four (design note 1.7). The common part of that spread is a gain error
  that a part's own trim at typical removes, and the step row is held
  on the circuit without mismatch.
- One of the 20 lines samples at ss_cold has a tap spacing error of
  5.06 percent, so the spacing yield there is 19 of 20, the row's limit.
- The analog power at tt is 2.46 mW in the transfer bench, 0.54 mW
  inside 3 mW.

One own row stays open in [signoff/pending](signoff/pending), which CI
prints, with `out_of_reach` and three recorded attempts in
signoff/attempts/: step_margin, the step at least 1.5 ps inside its
limits at both temperature ends, 27.42 ps at ss_cold and 26.81 ps at
ss, 1.62 V, 85 C against 26.5 ps (design notes 2.9 and 2.14). The
core's decision margin, open before this change, is met at every
corner with ARM held past CLK, and its out-of-reach records are gone.
The crossed-corner item crossing_bias_current stays in the pending
list. It was run again on the drawn bias at 93 uA at code 11 (bias bench outside
CI) and gives 731.2 uA at ss, 1.98 V, -20 C against 700 uA.

## Power

The supply of each analog block at tt, with mid-scale conversions back
to back at 200 MS/s, is given in the following table. Both columns come
from the power bench (`make record-power`, outside CI) on the extracted
blocks, after this change on commit ed7921c, and before it on commit
bd9e6f8 with the power bench and its wire include copied in and
bd9e6f8's own conversion timing.

| Block | Before (mW) | After (mW) |
|---|---|---|
| tdc_bias | 0.588 | 0.159 |
| tdc_line_start | 0.910 | 0.838 |
| tdc_line_stop | 0.515 | 0.558 |
| tdc_arm | 0.288 | 0.299 |
| tdc_grid | 0.523 | 0.518 |
| Total | 2.824 | 2.371 |

The bias draws 88 uA at tt at the held code 9, where it drew 327 uA at
code 11 before (design note 1.7). The
lines' energy changed little, because the reset pull-downs that make
the reset independent of the line's length cost about what the smaller
fast inverter saves (design note 2.14).

## Drawn blocks

Each drawn block has a configuration of kind analog with zero DRC errors
in the kit's KLayout deck and in Magic, an LVS match and rows simulated
on its extraction at the three corners, as given in the following table
(same CI run).

| Configuration | Area from LVS (um^2) | Row | tt | ss_cold | ff_hot | Verdict |
|---|---|---|---|---|---|---|
| tdc_bias | 8384 | smallest trim step (%), 0.5 or more | 2.76 | 2.34 | 3.02 | SIGNOFF PASS |
| tdc_bias | | supply current at the held code (uA), 100 or less at tt | 88.2 | | | |
| tdc_line_start | 2893 | tap spacing error (%), 5 or less | 1.05 | 0.78 | 1.37 | SIGNOFF PASS |
| tdc_line_stop | 1122 | tap spacing error (%), 5 or less | 0.72 | 0.54 | 0.73 | SIGNOFF PASS |
| tdc_arm | 119 | ARM delay from CLK (ps), 250 or less | 151 | 200 | 127 | SIGNOFF PASS |
| tdc_arm | | ARM hold after CLK falls (ps), 600 or more at ss_cold, 1000 or less | 501 | 780 | 375 | |
| tdc_grid | 4957 | decision 2 ps apart (ps), 1000 or less, and both decisions held | 359 | 602 | 270 | SIGNOFF PASS |
| tdc_core | 28707 | decision margin to ARM's fall (ps), 150 or more | 958 | 820 | 1021 | SIGNOFF PASS |

In the same run the assembled core measures 243.8 by 117.75 um, matches
its schematic in LVS (867 devices, 33 ports) and has a LEF abstract. Its
picture is doc/tdc_core_layout.png.

The lines were first extracted with the sizes of their schematic and
were much slower, as given in the following table (lines bench at tt).
The first row is a `signoff sim` run on commit 3dae774 with the lines as
schematics, the second a `signoff sim` run on commit 6689692 with the
lines drawn, both outside CI, the third the CI run of commit 5954481 and
the fourth the CI run of commit ed7921c, with the reset at once. The
stages were set again on the extraction in between (design notes 2.10
and 2.14).

| Lines at tt | t1 (ps) | t2 (ps) | t1/t2 error (%) | Step t1 - t2 (ps) |
|---|---|---|---|---|
| Schematic, no inner wire, code 10 | 80.10 | 60.27 | -0.32 | 19.83 |
| Drawn, schematic sizes, code 10 | 115.23 | 79.06 | +9.32 | 36.17 |
| Drawn, stages set again, code 11 | 78.42 | 58.59 | +0.38 | 19.83 |
| Drawn, reset at once, code 9 | 78.58 | 59.07 | -0.23 | 19.51 |

## Release runs

`signoff run --release` was last run on every configuration on a clean
clone of commit 400cc8a, before this change, and was not run again on
commit ed7921c. In the CI run of commit ed7921c every configuration but
drivane ended SIGNOFF PASS, and drivane ended SIGNOFF OPEN on step_margin
alone, which carries `out_of_reach`.

## Use

Two commands build and check everything from a clean clone, and two more
make the long records and the datasheet's plots:

```
make test       # builds the cosimulation library and every layout, runs the own tests
make signoff    # signoff run on every configuration in signoff/, side by side
make records    # long records outside CI (signoff/records/), make record-power among them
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

The benches and their CPU time are given in the following table. Each
time is the CPU time of the bench's ngspice runs in the `signoff run`
that `.ci/run` made on a clean clone of commit ed7921c, read from the
processes every 2 s while every configuration ran side by side on 8
cores with one ngspice thread a run.

| Bench | Configuration | What it runs | CPU time (min) |
|---|---|---|---|
| codes | drivane | Prediction, one conversion a code centre, bisection for a code not seen | 94.8 (20 samples at ss_cold, 4.7 a sample) |
| transfer | drivane | Prediction conversion, threshold search (32 or 33 conversions), 18 conversions back to back | 62.6 (3 corners) |
| model | drivane | Tap run, arbiter sweep (6 or more skews), model thresholds in Icarus, 2 ps transistor bracket for each of 15 thresholds | 24.4 (3 corners) |
| lines | drivane | Both lines launched together into the armed grid | 21.8 (75 runs: corners, both supply and temperature ends, 20 samples a corner) |
| core | tdc_core | Tap run, T15 bisected to 1 ps, two periods at T15 +- 0.1 LSB with START late, on the whole extracted core | 10.5 (3 corners) |
| grid | tdc_grid | ARM and the extracted grid from tap drivers, offset bisection, two periods | 7.7 (3 corners) |
| trim | drivane | Bisection over the trim codes at tt | 2.5 |
| model_blocks | drivane | Tap run and the model's thresholds, arbiters ideal | 1.5 |
| line_start, line_stop | tdc_line_start, tdc_line_stop | One line into its arbiters' inputs | 2.6 (6 runs) |
| arm | tdc_arm | ARM buffer into the grid's schematic, one period | 0.8 |
| bias | drivane, tdc_bias | Operating point at all 16 trim codes | 0.2 |
| flow | drivane | Stock OpenROAD flow of tdc_ctrl and a timing run at each corner | 1.6 |
| logic | drivane | Logic bench in Icarus | under 0.1 |

The planted faults took 4.1 CPU-minutes and the DRC, LVS and
extraction of the seven configurations about 3. The whole of `.ci/run`
took 34.6 minutes on 8 cores and 245.9 CPU-minutes (user and system
time, /usr/bin/time -v), against 28.7 minutes and 207 CPU-minutes for
commit bd9e6f8 before this change. The later clean-clone runs of the
same circuits took 35.6 minutes and 250.2 CPU-minutes (commit e36574b)
and 32.7 minutes and 234.2 CPU-minutes (commit 9990ad0, with the same
figures), so the spread between runs is about 15 CPU-minutes. Neither the aim of 30 minutes nor the
target of 150 CPU-minutes is met, and both are worse than before. The
codes and transfer benches, which read the code through d_cosim, take
two thirds of the time. XSPICE sets trtol to 1 in those decks, so the
tighter reltol that device bypass needs to hold t1 and t2 within 0.1 ps
costs them time points, and in a like-for-like trial two codes samples
took 576 CPU-s plain, 480 with bypass alone and 542 with bypass and
reltol = 2e-4 (design note 4.16). A simulated ns of the whole extracted
core costs 6.3 s at tt (two back-to-back conversions of the assembled
core, 63.2 s of analysis for 10 ns with the sign-off settings, 72.8 s
without bypass, outside CI), which the 5-bit hardware, about 1.6 times
the devices, will raise to about 10 s.

## Planted faults

Each planted fault is a patch in tests/faults, which sign-off applies to
a copy of the project. A fault on a drawn block rebuilds the layout
(`make layout`), so that the drawn block carries it. Each is caught in
the CI run of commit ed7921c as the following table gives.

| Patch | Slip | Caught by |
|---|---|---|
| bias_swapped_weights.patch | Trim legs with their binary weights swapped, drawn so | caught by spec:bias_trim_monotonic: -9.30 % (at least 0.5) at ff_hot; 3 values from -9.30 to -7.24, 3 outside (drivane and tdc_bias) |
| line_wide_starver.patch | The starving device of start stage 2 drawn at twice its width | caught by spec:line_spacing: 10.11 % (at most 5) at ff_hot; 3 values from 7.36 to 10.11, 3 outside (and by line_start_spacing in tdc_line_start, 10.63 %) |
| line_wide_starver.patch | The same patch, judged on the model | caught by spec:model_dnl: -0.46 LSB (at least -0.25, at most 0.25) at ff_hot; 6 values from -0.46 to 0.41, 5 outside |
| ctrl_priority_decoder.patch | A priority decoder in place of the bubble-correcting encoder | caught by spec:logic_bench: 12 checks (at most 0) at tt |
| grid_arm_via_cut.patch | A cut via on the ARM route to one column (tdc_grid) | caught by lvs:tdc_grid: 302 nets in the layout, 301 in the schematic; port ARM lacks 6 nfet_01v8 gate, 24 pfet_01v8 gate |

With the stages of the fast reset the planted starver moves the model's
DNL to 0.46 LSB, which the row's former 0.5 LSB no longer caught. The
row model_dnl now holds the design's DNL budget of 0.25 LSB (design
note 4.17).

The records of `make records` run outside CI, from
signoff/records/drivane_records.toml: model_record (the model bench with
a 0.1 ps sweep at each corner), model_mismatch (the same at ss_cold for
20 samples), trim_record (the step at every trim code at tt), jitter
(the .noise estimate at each corner) and power (the supply of each
block at tt). The power record was made on commit ed7921c. The trim
record was last made on commit 400cc8a and the other three on commit
2ec9952, and none of them has been made again on the blocks of this
change.

## Files

| Folder | Contents |
|---|---|
| spice/ | One subcircuit a block; tdc_core holds only the blocks' instances |
| layout/ | Magic scripts of every drawn block and of the assembled core, and their shared procedures (draw.tcl) |
| benches/ | ngspice decks, their shared includes (the core's blocks in tdc_blocks.inc, their top-level wires in tdc_wires.inc), post scripts and the trim search |
| rtl/ | tdc_ctrl |
| model/ | Timed model of the analog core |
| tb/ | Testbench of tdc_ctrl, the logic bench, the model's threshold and sweep bench, and the cosimulation wrapper |
| flow/ | OpenROAD configuration, constraint and flow script of tdc_ctrl |
| signoff/ | drivane.toml, one configuration a drawn block and the core, the locked limits, the pending list, the records of the out-of-reach rows in signoff/attempts/, and the records configuration in signoff/records/ |
| doc/ | Datasheet, design review, design notes, the plots with their scripts |
| tests/ | Own tests, planted faults in tests/faults |
