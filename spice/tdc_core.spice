* ------------------------------------------------------------------
* tdc_core.spice  Analog core of the 2D Vernier converter
* ------------------------------------------------------------------

.subckt tdc_core VDD VSS CLK START STOP TRIM0 TRIM1 TRIM2 TRIM3
+ Q00 Q01 Q02 Q03 Q10 Q11 Q12 Q13 Q20 Q21 Q22 Q23
+ Q30 Q31 Q32 Q33 Q40 Q41 Q42 Q43 Q50 Q51 Q52 Q53

XBIAS  VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 VBN           tdc_bias
XSTART VDD VSS START VBN S0 S1 S2 S3 S4 S5          tdc_line_start
XSTOP  VDD VSS STOP  VBN P0 P1 P2 P3                tdc_line_stop
XARM   VDD VSS CLK ARM                              tdc_arm
XGRID  VDD VSS ARM S0 S1 S2 S3 S4 S5 P0 P1 P2 P3
+ Q00 Q01 Q02 Q03 Q10 Q11 Q12 Q13 Q20 Q21 Q22 Q23
+ Q30 Q31 Q32 Q33 Q40 Q41 Q42 Q43 Q50 Q51 Q52 Q53 tdc_grid

.ends tdc_core
