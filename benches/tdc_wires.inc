* ------------------------------------------------------------------
* tdc_wires.inc  Top-level wires of the assembled core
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
CWIRE_P0   p0     0       1.10f
CWIRE_P1   p1     0       1.33f
CWIRE_P2   p2     0       0.92f
CWIRE_P3   p3     0       0.86f
CWIRE_VBN  vbn    0       23.98f
CWIRE_STA  start  0       3.51f
CWIRE_STO  stop   0       3.30f
CWIRE_CLK  clk    0       2.84f
