Drivane power: supply of each analog block at 200 MS/s
* ------------------------------------------------------------------
* power.sp  Power of each analog block at 200 MS/s
* ------------------------------------------------------------------

.include $ROOT/benches/drivane.inc

.option klu

.param t_clk0 = 0.05n
.param dt     = 150p

* ------------------------------------------------------------------
* Supplies, one for each block
* ------------------------------------------------------------------

VBIAS  vdd_bias  0 {vdd}
VSTART vdd_start 0 {vdd}
VSTOP  vdd_stop  0 {vdd}
VARM   vdd_arm   0 {vdd}
VGRID  vdd_grid  0 {vdd}

* ------------------------------------------------------------------
* Held trim and drivers
* ------------------------------------------------------------------

VTRIM0 trim0 0 {vdd*trim_bit0}
VTRIM1 trim1 0 {vdd*trim_bit1}
VTRIM2 trim2 0 {vdd*trim_bit2}
VTRIM3 trim3 0 {vdd*trim_bit3}

* Mid-scale intervals back to back, START early and falling early
VCLK   clk_source   0 PULSE(0 {vdd} {t_clk0} {t_edge} {t_edge} {t_high-t_edge} {t_period})
RCLK   clk_source   clk   {r_source}
VPSTA  start_source 0 PULSE(0 {vdd} {t_clk0+start_early} {t_edge} {t_edge}
+                           {fall_early-start_early-t_edge} {t_period})
RSTART start_source start {r_source}
VPSTO  stop_source  0 PULSE(0 {vdd} {t_clk0+start_early+dt} {t_edge} {t_edge}
+                           {fall_early-start_early-dt-t_edge} {t_period})
RSTOP  stop_source  stop  {r_source}

* ------------------------------------------------------------------
* Blocks, top-level wires and encoder inputs
* ------------------------------------------------------------------

XBIAS  vdd_bias  0 trim0 trim1 trim2 trim3 vbn      tdc_bias
XSTART vdd_start 0 start vbn s0 s1 s2 s3 s4 s5     tdc_line_start
XSTOP  vdd_stop  0 stop  vbn p0 p1 p2 p3           tdc_line_stop
XARM   vdd_arm   0 clk arm                         tdc_arm
XGRID  vdd_grid  0 arm s0 s1 s2 s3 s4 s5 p0 p1 p2 p3
+ q00 q01 q02 q03 q10 q11 q12 q13 q20 q21 q22 q23
+ q30 q31 q32 q33 q40 q41 q42 q43 q50 q51 q52 q53 tdc_grid

.include $ROOT/benches/tdc_wires.inc

.include $ROOT/benches/tdc_loads.inc

* ------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------
* The first period lifts the latches from their operating point, so
* the average is taken over the four periods after it.

.control
save vbias#branch vstart#branch vstop#branch varm#branch vgrid#branch vdd_bias
tran 5p 25.05n
let supply = v(vdd_bias)[0]
meas tran i_bias  avg i(VBIAS)  from=5.05n to=25.05n
meas tran i_start avg i(VSTART) from=5.05n to=25.05n
meas tran i_stop  avg i(VSTOP)  from=5.05n to=25.05n
meas tran i_arm   avg i(VARM)   from=5.05n to=25.05n
meas tran i_grid  avg i(VGRID)  from=5.05n to=25.05n
let power_bias_mw  = -i_bias*supply*1e3
let power_start_mw = -i_start*supply*1e3
let power_stop_mw  = -i_stop*supply*1e3
let power_arm_mw   = -i_arm*supply*1e3
let power_grid_mw  = -i_grid*supply*1e3
let power_total_mw = power_bias_mw + power_start_mw + power_stop_mw + power_arm_mw + power_grid_mw
echo "power_bias_mw = $&power_bias_mw"
echo "power_start_mw = $&power_start_mw"
echo "power_stop_mw = $&power_stop_mw"
echo "power_arm_mw = $&power_arm_mw"
echo "power_grid_mw = $&power_grid_mw"
echo "power_total_mw = $&power_total_mw"
.endc

.end
