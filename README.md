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

The figures in the following table come from the schematic (every analog
block as transistors with junction areas and estimated wire loads, the
control logic in Verilator through d_cosim). The arbiter grid is not drawn
yet, so no figure comes from an extracted layout and none from the model.
Each figure names the `signoff sim` run that made it (bench and corner).

RESULTS_TABLE

The held trim code is 8 (TRIM3..TRIM0 = 1000). The trim bench finds it at
tt as the code whose step lies nearest 20 ps (20.16 ps, run `trim` at tt).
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

The benches and their CPU time per run are given in the following table,
measured with `signoff sim` on this machine (8 cores, one ngspice thread a
run, other runs in parallel).

BENCH_TABLE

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
