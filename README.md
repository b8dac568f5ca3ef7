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

The figures in the following table come from the `signoff run` that
`.ci/run` made on a clean clone of commit 2ec9952. Each row names its
source in the last column. Extracted means the arbiter grid extracted
from its layout (capacitance only), with the bias, lines and ARM buffer
as schematics with junction areas and estimated wire loads and the
control logic in Verilator through d_cosim. Model means the timed model
in Icarus, with its parameters from block runs on the same circuits at
the same corner. Flow means tdc_ctrl routed by the stock OpenROAD flow.

| Figure | Limit | tt | ss_cold | ff_hot | Bench, source |
|---|---|---|---|---|---|
| Wrong codes in 18 conversions at 200 MS/s | 0 | 0 | 0 | 0 | transfer, extracted |
| Step (ps) | 13 to 28, and 19 to 21 at tt | 19.90 | 26.80 | 16.21 | transfer, extracted |
| DNL, least and greatest (LSB) | +-0.5 at tt | -0.10, +0.12 | -0.05, +0.08 | -0.12, +0.13 | transfer, extracted |
| INL, least and greatest (LSB) | +-1 at tt | -0.03, +0.12 | -0.03, +0.09 | -0.03, +0.14 | transfer, extracted |
| Common threshold offset (LSB) | | -0.15 | -0.13 | -0.14 | transfer, extracted |
| Code valid after STOP (ns) | 3.5 | 2.24 | 2.55 | 2.09 | transfer, extracted |
| Reset margin before the next START (ps) | 0 or more | 529 | 143 | 698 | transfer, extracted |
| Last decision before CLK falls (ps) | 150 or more (own) | 515 | 190 | 677 | transfer, extracted |
| Analog power at 200 MS/s (mW) | 3 at tt | 2.24 | 1.70 | 2.99 | transfer, extracted |
| Mismatch samples with no missing code | 19 of 20 | | 20 of 20 | | codes, extracted |
| Narrowest code over 20 samples (LSB) | 0.3 in 19 of 20 (own) | | 0.75 to 0.94 | | codes, extracted |
| t1/t2 error (%) | +-1.5 (own) | -0.32 | -0.58 | -0.19 | lines, extracted |
| t1/t2 sigma, 20 samples (%) | 1 (own) | 0.65 | 0.84 | 0.52 | lines, extracted |
| Worst tap spacing, least to greatest sample (%) | 5 in 19 of 20 (own) | 1.0 to 3.4 | 1.2 to 4.3 | 1.1 to 3.4 | lines, extracted |
| Arbiter decision, 2 ps apart (ps) | 1000 (own) | 381 | 666 | 284 | grid, extracted |
| Largest model threshold error (LSB) | 0.5 | 0.050 | 0.112 | 0.062 | model, model against extracted |
| Model DNL from the tap run, arbiters ideal, least and greatest (LSB) | +-0.5 (own) | -0.05, +0.06 | -0.05, +0.08 | -0.07, +0.07 | model_blocks, model |
| Logic bench, failed checks | 0 | 0 of 418 | | | logic, model |
| Unknown outputs after reset (bits) | 0 | 0 | | | logic, model |
| Setup and hold slack, worse of slow and fast (ns) | 0 or more | 0.0875, 0.1383 | | | flow |
| Routing and design-rule violations | 0 | 0 | | | flow |

The last Q settles at least 190 ps before CLK falls, at ss_cold with
START late in its window (design note 3.5). The step at ss_cold lies
1.20 ps inside its limit and at ss, 1.62 V, 85 C the lines give 27.45
ps, so the own row step_margin (1.5 ps inside) is open (design note
2.9). At tt the lines' ratio error is -0.42 percent at -20 C and -0.29
percent at 85 C. Under the 20 ss_cold samples of the codes bench the
predicted thresholds, each normalised to its own end points, have a
sigma of at most 2.42 ps and the DNL a sigma of at most 0.12 LSB a code.
The threshold search and the back-to-back conversions use a 5 ps time
step, and the thresholds are bisected to 1 ps.

The drawn grid (signoff/tdc_grid.toml) has no DRC error in the kit's
KLayout deck or in Magic, matches its schematic in LVS (600 devices, 37
ports) and measures 66.8 by 74.2 um. Its devices come from the kit's
Magic device generators.

The held trim code is 10 (TRIM3..TRIM0 = 1010). The trim bench finds it
at tt as the code whose step lies nearest 20 ps (19.96 ps in the trim
bench of the same run).

The timed model's thresholds lie within 0.112 LSB of the transistors' at
every corner, each bracketed by a fresh 2 ps bisection of the extracted
grid. The routed control logic measures 2545 um^2 of core with 100
cells. Every row of the specification is built and run. Two own items
stay open in [signoff/pending](signoff/pending), which CI prints, each
with three recorded attempts and its best figure: the step margin at
ss_cold and the bias current at the crossing ss, 1.98 V, -20 C.

Long records run on the timed model outside CI: the full transfer at
every corner in 0.1 ps steps, 20 mismatch samples at ss_cold, the step
at every trim code and a jitter estimate from .noise. Their results are
in the datasheet.

## Use

Two commands build and check everything from a clean clone, and two more
make the long records and the datasheet's plots:

```
make test       # builds the cosimulation library and the layout, runs the own tests
make signoff    # signoff run on every configuration in signoff/
make records    # long records on the model, outside CI (signoff/records/)
make plots      # the datasheet's plots from a sign-off run and the records
```

`.ci/run` installs what the tests import, runs both and prints
`signoff/pending`. `make` alone builds `build/tdc_ctrl_cosim.so`, the
control logic for ngspice's d_cosim, with `ngspice vlnggen`, and the drawn
arbiter grid `build/layout/tdc_grid.gds` from `layout/tdc_grid.tcl` with
Magic (`make layout`).

## Tools

The project needs these tools of the machine image:

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off. Only a last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failure is on the pending list. |
| ngspice 45 | Every bench, with KLU and d_cosim |
| Verilator, through `ngspice vlnggen` | The control logic inside the transistor benches |
| Magic | The arbiter grid's layout |
| KLayout's Python module (`$PYTHON_EXE`) | The layout picture in doc/ |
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
on a clean clone of commit 2ec9952, which ran the benches on 8 cores
with up to eight runs at once and one ngspice thread a run, so it stands
for the run's CPU time.

| Bench | Kind | What it runs | Time a run (s) |
|---|---|---|---|
| model | command | Tap run, arbiter sweep (6 or more skews), model thresholds in Icarus, 2 ps transistor bracket for each of 15 thresholds | tt 345, ss_cold 463, ff_hot 326 |
| transfer | deck, post | Prediction conversion, threshold search (32 conversions), 18 conversions back to back | tt 712, ss_cold 735, ff_hot 664 |
| codes | deck, post | Prediction, one conversion a code centre, bisection for a code not seen | ss_cold 154 to 221 a sample, 184 on average (20 samples) |
| lines | deck | Both lines launched together into the armed grid | 16 to 23 (75 runs: corners, both supply and temperature ends, 20 samples a corner) |
| bias | deck | Operating point at all 16 trim codes | 1 |
| grid | deck | ARM and the extracted grid from tap drivers, offset bisection, two periods | 104 to 108 |
| model_blocks | command | Tap run and the model's thresholds, arbiters ideal | 20 to 23 |
| logic | command | Logic bench in Icarus | under 1 |
| flow | command | Stock OpenROAD flow of tdc_ctrl and a timing run at each corner | 149 |
| trim | command | Bisection over the trim codes at tt | 104 |

In that run the benches of signoff/drivane.toml took 19.7 minutes and
its four planted faults 49 s. signoff/tdc_grid.toml took about 2
minutes: DRC 9 s, LVS and extraction 4 s each, the grid bench 113 s at
its three corners, and its layout fault 6 s. The whole of `.ci/run` took
23.1 minutes on 8 cores, and its bench runs add up to 150 CPU-minutes.

## Planted faults

Each planted fault is a patch in tests/faults, which sign-off applies to
a copy of the project, and each is caught in the run named above as the
following table gives.

| Patch | Slip | Caught by |
|---|---|---|
| bias_swapped_weights.patch | Trim legs with their binary weights swapped | caught by spec:bias_trim_monotonic: -9.3073 % (at least 0.5) at ff_hot; 3 values from -9.3073 to -7.1814, 3 outside |
| line_wide_starver.patch | The starving device of start stage 2 at twice its width | caught by spec:line_spacing: 11.9134 % (at most 5) at ff_hot; 3 values from 8.1721 to 11.913, 3 outside |
| line_wide_starver.patch | The same patch, judged on the model | caught by spec:model_dnl: 0.7101 LSB (at least -0.5, at most 0.5) at ff_hot; 6 values from -0.6087 to 0.7101, 5 outside |
| ctrl_priority_decoder.patch | A priority decoder in place of the bubble-correcting encoder | caught by spec:logic_bench: 12 checks (at most 0) at tt |
| grid_arm_via_cut.patch | A cut via on the ARM route to one column (tdc_grid) | caught by lvs:tdc_grid: 302 nets in the layout, 301 in the schematic; in the layout, port ARM lacks 6 nfet_01v8 gate, 24 pfet_01v8 gate; unmatched nets of the layout: net@(35.625,9.47) (6 nfet_01v8 gate, 24 pfet_01v8 gate) |

The records of `make records` run outside CI, from
signoff/records/drivane_records.toml: model_record (the model bench with
a 0.1 ps sweep at each corner), model_mismatch (the same at ss_cold for
20 samples), trim_record (the step at every trim code at tt) and jitter
(the .noise estimate at each corner). On 8 cores they take about
16 minutes.

## Files

| Folder | Contents |
|---|---|
| spice/ | One subcircuit a block |
| layout/ | Magic script of the arbiter grid |
| benches/ | ngspice decks, their shared includes, post scripts and the trim search |
| rtl/ | tdc_ctrl |
| model/ | Timed model of the analog core |
| tb/ | Testbench of tdc_ctrl, the logic bench, the model's threshold and sweep bench, and the cosimulation wrapper |
| flow/ | OpenROAD configuration, constraint and flow script of tdc_ctrl |
| signoff/ | drivane.toml, tdc_grid.toml, the locked limits, the pending list, and the records configuration in signoff/records/ |
| doc/ | Datasheet, design review, design notes, the plots with their scripts, and the device area estimate |
| tests/ | Own tests, planted faults in tests/faults |
