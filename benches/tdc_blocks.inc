* ------------------------------------------------------------------
* tdc_blocks.inc  Core blocks and their top-level wires
* ------------------------------------------------------------------
* The blocks of tdc_core stand at the top level of every bench, so that
* the inner nodes of a drawn block are named from its own instance, and
* the top-level wires, which no block's extraction holds, can be loaded
* here. The assembled core itself is simulated only in its own
* configuration.

XBIAS  vdd 0 trim0 trim1 trim2 trim3 vbn             tdc_bias
XSTART vdd 0 start vbn s0 s1 s2 s3 s4 s5            tdc_line_start
XSTOP  vdd 0 stop  vbn p0 p1 p2 p3                  tdc_line_stop
XARM   vdd 0 clk arm                                tdc_arm
XGRID  vdd 0 arm s0 s1 s2 s3 s4 s5 p0 p1 p2 p3
+ q00 q01 q02 q03 q10 q11 q12 q13 q20 q21 q22 q23
+ q30 q31 q32 q33 q40 q41 q42 q43 q50 q51 q52 q53 tdc_grid

* ------------------------------------------------------------------
* Top-level wires
* ------------------------------------------------------------------
* The wires that the assembled core draws between its blocks: the tap
* bridges, VBN from the bias to both lines, and the inputs from their
* pins. Each value is the drawn wire's capacitance, taken as the
* assembled core's extraction less its blocks' own (layout/tdc_core.tcl).
* ARM needs none, because the ARM buffer's output meets the grid's spine
* directly.

*          net    ground  value
CWIRE_S0   s0     0       0.31f
CWIRE_S1   s1     0       0.31f
CWIRE_S2   s2     0       0.31f
CWIRE_S3   s3     0       0.31f
CWIRE_S4   s4     0       0.31f
CWIRE_S5   s5     0       0.29f
CWIRE_P0   p0     0       0.99f
CWIRE_P1   p1     0       1.23f
CWIRE_P2   p2     0       0.83f
CWIRE_P3   p3     0       0.75f
CWIRE_VBN  vbn    0       23.4f
CWIRE_STA  start  0       3.38f
CWIRE_STO  stop   0       3.19f
CWIRE_CLK  clk    0       2.88f
