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

.include tdc_wires.inc
