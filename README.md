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

Every figure below comes from the schematic: every analog block as
transistors with junction areas and estimated wire loads, and the control
logic in Verilator through d_cosim. The arbiter grid is not drawn yet, so
no figure comes from an extracted layout, and none comes from the model.
All figures are from the `signoff run signoff/drivane.toml` that `.ci/run`
made on a clean clone of commit 456fda0. The schematic is simulated at each
corner in the following table.

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Wrong codes in 18 conversions at 200 MS/s | 0 | 0 | 0 | 0 | transfer |
| Step (ps) | 13 to 28, and 19 to 21 at tt | 19.89 | 27.83 | 15.10 | transfer |
| DNL, least and greatest (LSB) | +-0.5 at tt | -0.05, +0.04 | -0.25, +0.10 | -0.14, +0.23 | transfer |
| INL, least and greatest (LSB) | +-1 at tt | 0.00, +0.05 | -0.12, +0.24 | -0.12, +0.18 | transfer |
| Common threshold offset (LSB) | | +0.28 | +0.53 | +0.06 | transfer |
| Code valid after STOP (ns) | 3.5 | 2.24 | 2.57 | 2.07 | transfer |
| Reset margin before the next START (ps) | 0 or more | 834 | 597 | 934 | transfer |
| Last decision before CLK falls (ps) | 0 or more (own) | 459 | 60 | 672 | transfer |
| Analog power at 200 MS/s (mW) | 3 at tt | 0.94 | 0.73 | 1.23 | transfer |
| Mismatch samples with no missing code | 19 of 20 | | 20 of 20 | | codes |
| t1/t2 error (%) | +-1.5 (own) | -0.11 | +2.50 | -2.23 | lines |
| Arbiter decision, 2 ps apart (ps) | 1000 (own) | 342 | 598 | 234 | grid |

The step at ss_cold lies 0.17 ps inside its limit, because t1/t2 drifts
by +2.5 percent there (design note 2.6). At tt the lines' ratio error
is +0.78 percent at -20 C and -1.16 percent at 85 C. The threshold
search and the back-to-back conversions use a 5 ps time step, and the
thresholds are bisected to 1 ps.

The held trim code is 8 (TRIM3..TRIM0 = 1000). The trim bench finds it at
tt as the code whose step lies nearest 20 ps (19.92 ps in the trim bench of
the same run).
Rows that are not met yet, and parts that are not built, are listed with
their reasons in [signoff/pending](signoff/pending), which CI prints.

## Use

Two commands build and check everything from a clean clone:

```
make test       # builds the cosimulation library, runs the own tests
make signoff    # signoff run on every configuration in signoff/
```

`.ci/run` installs what the tests import, runs both and prints
`signoff/pending`. `make` alone builds `build/tdc_ctrl_cosim.so`, the
control logic for ngspice's d_cosim, with `ngspice vlnggen`.

## Tools

The project needs these tools of the machine image:

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off. Only a last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failure is on the pending list. |
| ngspice 45 | Every bench, with KLU and d_cosim |
| Verilator, through `ngspice vlnggen` | The control logic inside the transistor benches |
| Icarus Verilog | The control logic's own testbench |
| Python 3 with pytest | Post scripts, trim search and their tests |

Icarus under d_cosim runs only in the first analysis of an ngspice
process, and the transfer and codes decks run many analyses, so those
decks take the control logic through Verilator (see the design notes).

## Benches

The benches and their time per run are given in the following table.
Each time is a run's wall time in the sign-off run of commit 5b6c59b,
which ran the same benches on 8 cores with up to eight runs at once and
one ngspice thread a run, so it stands for the run's CPU time.

| Bench | Kind | What it runs | Time a run (s) |
|---|---|---|---|
| transfer | deck, post | Prediction conversion, threshold search (33 to 36 conversions), 18 conversions back to back | tt 583, ss_cold 618, ff_hot 552 |
| codes | deck, post | Prediction, one conversion a code centre, bisection for a code not seen | ss_cold 215 a sample (391 at most, 20 samples), tt 157 |
| lines | deck | Both lines launched together into the armed grid | 12 to 17 |
| bias | deck | Operating point at all 16 trim codes | 1 to 3 |
| grid | deck | ARM and the grid from tap drivers, offset bisection, two periods | tt 61, ss_cold 50 |
| trim | command | Bisection over the trim codes at tt | 78 |

The codes time at tt is from `signoff sim` without mismatch. In the CI
run of the results above, the benches took 14 minutes, the planted faults
11 s and the whole of `.ci/run` 14.4 minutes on 8 cores.

## Files

| Folder | Contents |
|---|---|
| spice/ | One subcircuit a block |
| benches/ | ngspice decks, their shared includes, post scripts and the trim search |
| rtl/ | tdc_ctrl |
| tb/ | Testbench of tdc_ctrl and its cosimulation wrapper |
| signoff/ | drivane.toml, the locked limits and the pending list |
| doc/ | Datasheet, design review and design notes |
| tests/ | Own tests, planted faults in tests/faults |
