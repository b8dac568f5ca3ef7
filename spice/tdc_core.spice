* ------------------------------------------------------------------
* tdc_core.spice  Analog core of the 2D Vernier converter
* ------------------------------------------------------------------

.subckt tdc_core VDD VSS CLK START STOP TRIM0 TRIM1 TRIM2 TRIM3
+ Q00 Q01 Q02 Q03 Q10 Q11 Q12 Q13 Q20 Q21 Q22 Q23
+ Q30 Q31 Q32 Q33 Q40 Q41 Q42 Q43 Q50 Q51 Q52 Q53

* ------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------

XBIAS  VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 VBN           tdc_bias
XSTART VDD VSS START VBN S0 S1 S2 S3 S4 S5          tdc_line_start
XSTOP  VDD VSS STOP  VBN P0 P1 P2 P3                tdc_line_stop
XARM   VDD VSS CLK ARM                              tdc_arm
XGRID  VDD VSS ARM S0 S1 S2 S3 S4 S5 P0 P1 P2 P3
+ Q00 Q01 Q02 Q03 Q10 Q11 Q12 Q13 Q20 Q21 Q22 Q23
+ Q30 Q31 Q32 Q33 Q40 Q41 Q42 Q43 Q50 Q51 Q52 Q53 tdc_grid

* ------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------
* Removed once the grid is drawn and simulated after extraction.
* Taps run along one row (4 arbiters) or one column (6 arbiters) at a
* 7.5 um arbiter pitch, about 0.2 fF/um.


* Taps
CWIRE_S0  S0  VSS 6f
CWIRE_S1  S1  VSS 6f
CWIRE_S2  S2  VSS 6f
CWIRE_S3  S3  VSS 6f
CWIRE_S4  S4  VSS 6f
CWIRE_S5  S5  VSS 6f
CWIRE_P0  P0  VSS 9f
CWIRE_P1  P1  VSS 9f
CWIRE_P2  P2  VSS 9f
CWIRE_P3  P3  VSS 9f

* ARM across the grid, VBN to both lines, inputs from the pins
CWIRE_ARM ARM VSS 30f
CWIRE_VBN VBN VSS 10f
CWIRE_START START VSS 5f
CWIRE_STOP  STOP  VSS 5f

* Q outputs to the encoder
CWIRE_Q00 Q00 VSS 5f
CWIRE_Q01 Q01 VSS 5f
CWIRE_Q02 Q02 VSS 5f
CWIRE_Q03 Q03 VSS 5f
CWIRE_Q10 Q10 VSS 5f
CWIRE_Q11 Q11 VSS 5f
CWIRE_Q12 Q12 VSS 5f
CWIRE_Q13 Q13 VSS 5f
CWIRE_Q20 Q20 VSS 5f
CWIRE_Q21 Q21 VSS 5f
CWIRE_Q22 Q22 VSS 5f
CWIRE_Q23 Q23 VSS 5f
CWIRE_Q30 Q30 VSS 5f
CWIRE_Q31 Q31 VSS 5f
CWIRE_Q32 Q32 VSS 5f
CWIRE_Q33 Q33 VSS 5f
CWIRE_Q40 Q40 VSS 5f
CWIRE_Q41 Q41 VSS 5f
CWIRE_Q42 Q42 VSS 5f
CWIRE_Q43 Q43 VSS 5f
CWIRE_Q50 Q50 VSS 5f
CWIRE_Q51 Q51 VSS 5f
CWIRE_Q52 Q52 VSS 5f
CWIRE_Q53 Q53 VSS 5f

.ends tdc_core
