Drivane ARM buffer: delay from CLK into the arbiter grid
* ------------------------------------------------------------------
* arm_block.sp  ARM buffer driving the arbiter grid
* ------------------------------------------------------------------

.include $ROOT/benches/drivane.inc
.include $ROOT/spice/tdc_grid.spice
.include $ROOT/spice/tdc_arbiter.spice

.option klu

* ------------------------------------------------------------------
* Supply and clock
* ------------------------------------------------------------------

VDD    vdd        0 {vdd}
VARM   vdd_arm    0 {vdd}
VCLK   clk_source 0 PULSE(0 {vdd} 0.2n {t_edge} {t_edge} {t_high-t_edge} {t_period})
RCLK   clk_source clk {r_source}

* ------------------------------------------------------------------
* Buffer and its load
* ------------------------------------------------------------------

* The buffer has a supply of its own, so that its power is read apart
* from the grid's.
XARM   vdd_arm 0 clk arm tdc_arm

* The taps are low while ARM rises, as between conversions.
XGRID  vdd 0 arm 0 0 0 0 0 0 0 0 0 0
+ q00 q01 q02 q03 q10 q11 q12 q13 q20 q21 q22 q23
+ q30 q31 q32 q33 q40 q41 q42 q43 q50 q51 q52 q53 tdc_grid

* ARM's wiring in the drawn grid is 121 fF in its extraction, spine,
* column branches and cell bars together, with every coupling taken to
* ground. The rest covers the drop from the buffer to the spine.
CWIRE  arm 0 125f

* ------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------

.control
save vdd clk arm varm#branch
tran 5p 5.6n
let half = v(vdd)[0]/2
let low  = 0.1*v(vdd)[0]
let high = 0.9*v(vdd)[0]

* ARM rises with CLK
meas tran tclk when v(clk)=$&half rise=1
meas tran tarm when v(arm)=$&half rise=1
meas tran tlow when v(arm)=$&low rise=1
meas tran thigh when v(arm)=$&high rise=1
let arm_delay_ps = (tarm - tclk)*1e12
let arm_rise_ps = (thigh - tlow)*1e12
echo "arm_delay_ps = $&arm_delay_ps"
echo "arm_rise_ps = $&arm_rise_ps"

* ARM is held high for a hold time after CLK falls, and is then low until
* ARM rises again with the next CLK edge, which is the arbiters' precharge.
meas tran tclk_fall when v(clk)=$&half fall=1
meas tran tarm_fall when v(arm)=$&half fall=1
meas tran tfall_high when v(arm)=$&high fall=1
meas tran tfall_low when v(arm)=$&low fall=1
meas tran tarm_next when v(arm)=$&half rise=2
let arm_hold_ps = (tarm_fall - tclk_fall)*1e12
let arm_fall_ps = (tfall_low - tfall_high)*1e12
let arm_low_ps = (tarm_next - tarm_fall)*1e12
echo "arm_hold_ps = $&arm_hold_ps"
echo "arm_fall_ps = $&arm_fall_ps"
echo "arm_low_ps = $&arm_low_ps"

* Power of the buffer alone, over one period of CLK from its first edge,
* its load's charge included
meas tran tclk_next when v(clk)=$&half rise=2
meas tran arm_current avg i(varm) from=$&tclk to=$&tclk_next
let arm_power_mw = -arm_current*v(vdd)[0]*1e3
echo "arm_power_mw = $&arm_power_mw"
.endc

.end
