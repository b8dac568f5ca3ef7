* ------------------------------------------------------------------
* tdc_front.spice  Bias, delay lines and ARM buffer of the core
* ------------------------------------------------------------------

.subckt tdc_front VDD VSS CLK START STOP TRIM0 TRIM1 TRIM2 TRIM3
+ ARM S0 S1 S2 S3 S4 S5 P0 P1 P2 P3

* ------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------

XBIAS  VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 VBN           tdc_bias
XSTART VDD VSS START VBN S0 S1 S2 S3 S4 S5          tdc_line_start
XSTOP  VDD VSS STOP  VBN P0 P1 P2 P3                tdc_line_stop
XARM   VDD VSS CLK ARM                              tdc_arm

* ------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------
* Wires outside the drawn grid: from each tap buffer and the ARM buffer
* to the grid's edge (about 15 um at 0.2 fF/um), VBN along both lines,
* and the inputs from their pins. The grid's own wiring comes from its
* extraction.

* Taps to the grid edge
CWIRE_S0  S0  VSS 3f
CWIRE_S1  S1  VSS 3f
CWIRE_S2  S2  VSS 3f
CWIRE_S3  S3  VSS 3f
CWIRE_S4  S4  VSS 3f
CWIRE_S5  S5  VSS 3f
CWIRE_P0  P0  VSS 3f
CWIRE_P1  P1  VSS 3f
CWIRE_P2  P2  VSS 3f
CWIRE_P3  P3  VSS 3f

* ARM to the grid edge, VBN to both lines, inputs from the pins
CWIRE_ARM   ARM   VSS 3f
CWIRE_VBN   VBN   VSS 20f
CWIRE_START START VSS 5f
CWIRE_STOP  STOP  VSS 5f

.ends tdc_front
