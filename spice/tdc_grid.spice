* ------------------------------------------------------------------
* tdc_grid.spice  Six by four arbiter array
* ------------------------------------------------------------------

.subckt tdc_grid VDD VSS ARM S0 S1 S2 S3 S4 S5 P0 P1 P2 P3
+ Q00 Q01 Q02 Q03 Q10 Q11 Q12 Q13 Q20 Q21 Q22 Q23
+ Q30 Q31 Q32 Q33 Q40 Q41 Q42 Q43 Q50 Q51 Q52 Q53

* row 0
XA00 VDD VSS ARM S0 P0 Q00 tdc_arbiter
XA01 VDD VSS ARM S0 P1 Q01 tdc_arbiter
XA02 VDD VSS ARM S0 P2 Q02 tdc_arbiter
XA03 VDD VSS ARM S0 P3 Q03 tdc_arbiter

* row 1
XA10 VDD VSS ARM S1 P0 Q10 tdc_arbiter
XA11 VDD VSS ARM S1 P1 Q11 tdc_arbiter
XA12 VDD VSS ARM S1 P2 Q12 tdc_arbiter
XA13 VDD VSS ARM S1 P3 Q13 tdc_arbiter

* row 2
XA20 VDD VSS ARM S2 P0 Q20 tdc_arbiter
XA21 VDD VSS ARM S2 P1 Q21 tdc_arbiter
XA22 VDD VSS ARM S2 P2 Q22 tdc_arbiter
XA23 VDD VSS ARM S2 P3 Q23 tdc_arbiter

* row 3
XA30 VDD VSS ARM S3 P0 Q30 tdc_arbiter
XA31 VDD VSS ARM S3 P1 Q31 tdc_arbiter
XA32 VDD VSS ARM S3 P2 Q32 tdc_arbiter
XA33 VDD VSS ARM S3 P3 Q33 tdc_arbiter

* row 4
XA40 VDD VSS ARM S4 P0 Q40 tdc_arbiter
XA41 VDD VSS ARM S4 P1 Q41 tdc_arbiter
XA42 VDD VSS ARM S4 P2 Q42 tdc_arbiter
XA43 VDD VSS ARM S4 P3 Q43 tdc_arbiter

* row 5
XA50 VDD VSS ARM S5 P0 Q50 tdc_arbiter
XA51 VDD VSS ARM S5 P1 Q51 tdc_arbiter
XA52 VDD VSS ARM S5 P2 Q52 tdc_arbiter
XA53 VDD VSS ARM S5 P3 Q53 tdc_arbiter

.ends tdc_grid
