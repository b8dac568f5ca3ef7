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

Every figure below comes from transistors: the arbiter grid extracted
from its layout (capacitance only), the bias, lines and ARM buffer as
schematics with junction areas and estimated wire loads, and the control
logic in Verilator through d_cosim. No figure comes from the model. All
figures are from the `signoff run` that `.ci/run` made on a clean clone
of commit fe5f2a5, at each corner in the following table.

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Wrong codes in 18 conversions at 200 MS/s | 0 | 0 | 0 | 0 | transfer |
| Step (ps) | 13 to 28, and 19 to 21 at tt | 19.90 | 26.80 | 16.21 | transfer |
| DNL, least and greatest (LSB) | +-0.5 at tt | -0.10, +0.12 | -0.05, +0.08 | -0.12, +0.13 | transfer |
| INL, least and greatest (LSB) | +-1 at tt | -0.03, +0.12 | -0.03, +0.09 | -0.03, +0.14 | transfer |
| Common threshold offset (LSB) | | -0.15 | -0.13 | -0.14 | transfer |
| Code valid after STOP (ns) | 3.5 | 2.24 | 2.55 | 2.09 | transfer |
| Reset margin before the next START (ps) | 0 or more | 529 | 143 | 698 | transfer |
| Last decision before CLK falls (ps) | 150 or more (own) | 515 | 190 | 677 | transfer |
| Analog power at 200 MS/s (mW) | 3 at tt | 2.24 | 1.70 | 2.99 | transfer |
| Mismatch samples with no missing code | 19 of 20 | | 20 of 20 | | codes |
| Narrowest code over 20 samples (LSB) | 0.3 in 19 of 20 (own) | | 0.75 to 0.94 | | codes |
| t1/t2 error (%) | +-1.5 (own) | -0.32 | -0.58 | -0.19 | lines |
| t1/t2 sigma, 20 samples (%) | 1 (own) | 0.65 | 0.84 | 0.52 | lines |
| Worst tap spacing, least to greatest sample (%) | 5 in 19 of 20 (own) | 1.0 to 3.4 | 1.2 to 4.3 | 1.1 to 3.4 | lines |
| Arbiter decision, 2 ps apart (ps) | 1000 (own) | 381 | 666 | 284 | grid |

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
Rows that are not met yet, and parts that are not built, are listed with
their reasons in [signoff/pending](signoff/pending), which CI prints.

## Use

Two commands build and check everything from a clean clone:

```
make test       # builds the cosimulation library and the layout, runs the own tests
make signoff    # signoff run on every configuration in signoff/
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
| Icarus Verilog | The control logic's own testbench |
| Python 3 with pytest | Post scripts, trim search and their tests |

Icarus under d_cosim runs only in the first analysis of an ngspice
process, and the transfer and codes decks run many analyses, so those
decks take the control logic through Verilator (see the design notes).

## Benches

The benches and their time per run are given in the following table.
Each time is a run's wall time in the `signoff run` that `.ci/run` made
on a clean clone of commit fe5f2a5, which ran the benches on 8
cores with up to eight runs at once and one ngspice thread a run, so it
stands for the run's CPU time.

| Bench | Kind | What it runs | Time a run (s) |
|---|---|---|---|
| transfer | deck, post | Prediction conversion, threshold search (32 conversions), 18 conversions back to back | tt 706, ss_cold 699, ff_hot 643 |
| codes | deck, post | Prediction, one conversion a code centre, bisection for a code not seen | ss_cold 161 to 214 a sample, 185 on average (20 samples) |
| lines | deck | Both lines launched together into the armed grid | 16 to 24 (75 runs: corners, both supply and temperature ends, 20 samples a corner) |
| bias | deck | Operating point at all 16 trim codes | 1 |
| grid | deck | ARM and the extracted grid from tap drivers, offset bisection, two periods | 125 to 140 |
| trim | command | Bisection over the trim codes at tt | 132 |

In that run the benches of signoff/drivane.toml took 17 minutes and its
two planted faults 34 s. signoff/tdc_grid.toml took about 3 minutes:
DRC 14 s, LVS and extraction 6 s each, the grid bench 146 s at its three
corners, and its layout fault 6 s. The whole of `.ci/run` took 20.9
minutes on 8 cores, and its bench runs add up to 135 CPU-minutes.

## Files

| Folder | Contents |
|---|---|
| spice/ | One subcircuit a block |
| layout/ | Magic script of the arbiter grid |
| benches/ | ngspice decks, their shared includes, post scripts and the trim search |
| rtl/ | tdc_ctrl |
| tb/ | Testbench of tdc_ctrl and its cosimulation wrapper |
| signoff/ | drivane.toml, tdc_grid.toml, the locked limits and the pending list |
| doc/ | Datasheet, design review, design notes, and the layout picture with its script |
| tests/ | Own tests, planted faults in tests/faults |
