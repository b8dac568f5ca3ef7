* ------------------------------------------------------------------
* tdc_cosim.inc  Control logic through d_cosim and Verilator
* ------------------------------------------------------------------

* Icarus under d_cosim runs in the first analysis of an ngspice process
* only ("This VVP simulation has already run"), and these decks run many,
* so the logic is taken through d_cosim's Verilator route instead.
* The wrapper has one 33-bit input and one 11-bit output vector, MSB
* first: six spare bits, clk, rst_n, en, q53 .. q00.
* The bridges and d_cosim default to 1 ns delays, so all are set to 1 ps.
ACTRL_IN [0 0 0 0 0 0 clk rst_n en
+     q53 q52 q51 q50 q43 q42 q41 q40 q33 q32 q31 q30
+     q23 q22 q21 q20 q13 q12 q11 q10 q03 q02 q01 q00]
+    [d_spare5 d_spare4 d_spare3 d_spare2 d_spare1 d_spare0 d_clk d_rst_n d_en
+     d_q53 d_q52 d_q51 d_q50 d_q43 d_q42 d_q41 d_q40 d_q33 d_q32 d_q31 d_q30
+     d_q23 d_q22 d_q21 d_q20 d_q13 d_q12 d_q11 d_q10 d_q03 d_q02 d_q01 d_q00]
+    ctrl_to_logic

ACTRL [d_spare5 d_spare4 d_spare3 d_spare2 d_spare1 d_spare0 d_clk d_rst_n d_en
+      d_q53 d_q52 d_q51 d_q50 d_q43 d_q42 d_q41 d_q40 d_q33 d_q32 d_q31 d_q30
+      d_q23 d_q22 d_q21 d_q20 d_q13 d_q12 d_q11 d_q10 d_q03 d_q02 d_q01 d_q00]
+     [d_code3 d_code2 d_code1 d_code0 d_neg
+      d_code_q3 d_code_q2 d_code_q1 d_code_q0 d_neg_q d_valid]
+     ctrl_cosim

ACTRL_OUT [d_code3 d_code2 d_code1 d_code0 d_neg
+     d_code_q3 d_code_q2 d_code_q1 d_code_q0 d_neg_q d_valid]
+    [code3 code2 code1 code0 neg code_q3 code_q2 code_q1 code_q0 neg_q valid]
+    ctrl_to_analog

.model ctrl_to_logic  adc_bridge in_low={vdd/2} in_high={vdd/2}
+                                rise_delay=1p fall_delay=1p
.model ctrl_to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+                                t_rise=1p t_fall=1p
.model ctrl_cosim     d_cosim   simulation="$ROOT/build/tdc_ctrl_cosim.so" delay=1p
