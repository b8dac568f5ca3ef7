Drivane core: decision margin of the drawn core
* ------------------------------------------------------------------
* core.sp  Decision margin of the assembled core, START late
* ------------------------------------------------------------------

.include $ROOT/benches/drivane.inc

.option klu

.param t_clk0 = 0.05n

.csparam supply     = {vdd}
.csparam t_clk0     = {t_clk0}
.csparam t_period   = {t_period}
.csparam t_read     = {t_read}
.csparam start_late = {start_late}
.csparam fall_late  = {fall_late}
.csparam t_edge     = {t_edge}

* ------------------------------------------------------------------
* Supply, held trim and drivers
* ------------------------------------------------------------------

VDD    vdd   0 {vdd}
VTRIM0 trim0 0 {vdd*trim_bit0}
VTRIM1 trim1 0 {vdd*trim_bit1}
VTRIM2 trim2 0 {vdd*trim_bit2}
VTRIM3 trim3 0 {vdd*trim_bit3}

VCLK   clk_source   0 PULSE(0 {vdd} {t_clk0} {t_edge} {t_edge} {t_high-t_edge} {t_period})
RCLK   clk_source   clk   {r_source}
VSTART start_source 0 PWL(0 0 1n 0)
RSTART start_source start {r_source}
VSTOP  stop_source  0 PWL(0 0 1n 0)
RSTOP  stop_source  stop  {r_source}

* ------------------------------------------------------------------
* Core and encoder inputs
* ------------------------------------------------------------------

XCORE  vdd 0 clk start stop trim0 trim1 trim2 trim3
+ q00 q01 q02 q03 q10 q11 q12 q13 q20 q21 q22 q23
+ q30 q31 q32 q33 q40 q41 q42 q43 q50 q51 q52 q53 tdc_core

.include $ROOT/benches/tdc_loads.inc

* Every latch starts at Q = 0, so that the first decision is a real edge.
.ic v(xcore.xgrid.xa00.qs)=0 v(xcore.xgrid.xa01.qs)=0 v(xcore.xgrid.xa02.qs)=0 v(xcore.xgrid.xa03.qs)=0
.ic v(xcore.xgrid.xa10.qs)=0 v(xcore.xgrid.xa11.qs)=0 v(xcore.xgrid.xa12.qs)=0 v(xcore.xgrid.xa13.qs)=0
.ic v(xcore.xgrid.xa20.qs)=0 v(xcore.xgrid.xa21.qs)=0 v(xcore.xgrid.xa22.qs)=0 v(xcore.xgrid.xa23.qs)=0
.ic v(xcore.xgrid.xa30.qs)=0 v(xcore.xgrid.xa31.qs)=0 v(xcore.xgrid.xa32.qs)=0 v(xcore.xgrid.xa33.qs)=0
.ic v(xcore.xgrid.xa40.qs)=0 v(xcore.xgrid.xa41.qs)=0 v(xcore.xgrid.xa42.qs)=0 v(xcore.xgrid.xa43.qs)=0
.ic v(xcore.xgrid.xa50.qs)=0 v(xcore.xgrid.xa51.qs)=0 v(xcore.xgrid.xa52.qs)=0 v(xcore.xgrid.xa53.qs)=0

.control
set noaskquit

* Vectors made while a transient plot is current vanish with the next
* run, so every vector that outlives a run is made here, in const.
setplot const
let half = supply/2
let pts = 0*vector(8)
let tap_start = 0*vector(6)
let tap_stop = 0*vector(4)
let margin = 0*vector(2)
let dt = 0*vector(2)
let start_points = 0*vector(18)
let stop_points = 0*vector(18)
let t_start = 0
let t_end = 0
let i = 0
let j = 0
let k = 0
let n = 0
let predicted = 0
let step = 0
let lower = 0
let upper = 0
let lower_moved = 0
let upper_moved = 0
let trial = 0
let t15 = 0
let clk_rise = 0
let base = 0
let read = 0
let stop_at = 0
let settle = 0
let decided = 0
let wanted = 0
let centre = 0
let band_low = 0
let band_high = 0

* ------------------------------------------------------------------
* Tap run
* ------------------------------------------------------------------
* One conversion at 150 ps gives each tap's delay from its source edge.
* T15 is the difference of the taps S5 and P2.

save start stop xcore.s0 xcore.s1 xcore.s2 xcore.s3 xcore.s4 xcore.s5
+ xcore.p0 xcore.p1 xcore.p2 xcore.p3
let t_start = t_clk0 + start_late
let t_end = t_start + 1.2n
let pts[2] = t_start
let pts[4] = t_start + t_edge
let pts[5] = supply
let pts[6] = t_end + 1n
let pts[7] = supply
alter @VSTART[pwl] = pts
let pts[2] = t_start + 150p
let pts[4] = t_start + 150p + t_edge
alter @VSTOP[pwl] = pts
tran 5p $&t_end

let i = 0
while i < 6
  meas tran tap when v(xcore.s$&i)=$&half rise=1
  let tap_start[i] = tap - t_start
  let i = i + 1
end
let j = 0
while j < 4
  meas tran tap when v(xcore.p$&j)=$&half rise=1
  let tap_stop[j] = tap - t_start - 150p
  let j = j + 1
end
let predicted = tap_start[5] - tap_stop[2]
let step = (tap_start[5] - tap_start[0])/5 - (tap_stop[3] - tap_stop[0])/3
let predicted_ps = predicted*1e12
let step_ps = step*1e12
echo "t15_predicted_ps = $&predicted_ps"
echo "step_ps = $&step_ps"

* ------------------------------------------------------------------
* T15 bisected
* ------------------------------------------------------------------
* The taps predict T15 only up to the arbiter's own offset, which is
* about as large as the 0.1 LSB the margin is taken at. Four conversions
* halve a 16 ps window about the prediction down to 1 ps, and a window
* that never moves at one end stops the bench. Q52 is read at the late
* end of START's fall window, once ARM has fallen and the latch holds
* what the arbiter decided while ARM was high.

save q52 xcore.arm
let lower = predicted - 8p
let upper = predicted + 8p
let lower_moved = 0
let upper_moved = 0
let t_end = t_clk0 + fall_late
let k = 0
while k < 4
  let trial = (lower + upper)/2
  let pts[2] = t_start
  let pts[4] = t_start + t_edge
  let pts[6] = t_end + 1n
  alter @VSTART[pwl] = pts
  let pts[2] = t_start + trial
  let pts[4] = t_start + trial + t_edge
  alter @VSTOP[pwl] = pts
  tran 5p $&t_end
  let armed = v(xcore.arm)
  if armed[length(armed) - 1] > half
    echo "ARM is still high when Q52 is read"
    quit 1
  end
  let q = v(q52)
  if q[length(q) - 1] > half
    let upper = trial
    let upper_moved = 1
  else
    let lower = trial
    let lower_moved = 1
  end
  let k = k + 1
end
if lower_moved = 0
  echo "T15 lies below its 16 ps window"
  quit 1
end
if upper_moved = 0
  echo "Q52 never decided 1 in its 16 ps window before ARM fell"
  quit 1
end
let t15 = (lower + upper)/2
let t15_ps = t15*1e12
echo "t15_ps = $&t15_ps"

* ------------------------------------------------------------------
* Two conversions 0.1 LSB either side of T15
* ------------------------------------------------------------------
* START comes at the late end of its window in both periods. Q52 rises
* in the first and falls in the second, each a slow decision. The margin
* is taken to ARM's fall at the grid, the edge that precharges the
* arbiters.

let dt[0] = t15 + 0.1*step
let dt[1] = t15 - 0.1*step
let n = 0
while n < 2
  let clk_rise = t_clk0 + n*t_period
  let base = 2 + 8*n
  let start_points[base] = clk_rise + start_late
  let start_points[base + 2] = clk_rise + start_late + t_edge
  let start_points[base + 3] = supply
  let start_points[base + 4] = clk_rise + fall_late
  let start_points[base + 5] = supply
  let start_points[base + 6] = clk_rise + fall_late + t_edge
  let stop_points[base] = clk_rise + start_late + dt[n]
  let stop_points[base + 2] = clk_rise + start_late + dt[n] + t_edge
  let stop_points[base + 3] = supply
  let stop_points[base + 4] = clk_rise + fall_late
  let stop_points[base + 5] = supply
  let stop_points[base + 6] = clk_rise + fall_late + t_edge
  let n = n + 1
end
alter @VSTART[pwl] = start_points
alter @VSTOP[pwl] = stop_points

save stop xcore.arm q00 q01 q02 q03 q10 q11 q12 q13 q20 q21 q22 q23
+ q30 q31 q32 q33 q40 q41 q42 q43 q50 q51 q52 q53
let t_end = t_clk0 + t_period + t_read + 10p
tran 5p $&t_end

* Each Q's settling is the last time it enters the band of 0.1 VDD about
* its level at the read time, as in the transfer bench. A Q that never
* leaves the band settled at STOP, so Q52 must also be seen to rise and
* then fall, or the margin is set far below any limit.
let n = 0
while n < 2
  let clk_rise = t_clk0 + n*t_period
  let read = clk_rise + t_read
  let stop_at = clk_rise + start_late + dt[n]
  meas tran stop_pin when v(stop)=$&half rise=1 td=$&stop_at
  let settle = stop_pin
  foreach q q00 q01 q02 q03 q10 q11 q12 q13 q20 q21 q22 q23 q30 q31 q32 q33 q40 q41 q42 q43 q50 q51 q52 q53
    meas tran level find v($q) at=$&read
    let centre = 0
    if level > half
      let centre = supply
    end
    let band_low = centre - 0.1*supply
    let band_high = centre + 0.1*supply
    meas tran least min v($q) from=$&stop_pin to=$&read
    meas tran most max v($q) from=$&stop_pin to=$&read
    if least < band_low
      meas tran entry when v($q)=$&band_low cross=last from=$&stop_pin to=$&read
      let settle = max(settle, entry)
    end
    if most > band_high
      meas tran entry when v($q)=$&band_high cross=last from=$&stop_pin to=$&read
      let settle = max(settle, entry)
    end
  end
  meas tran arm_fall when v(xcore.arm)=$&half fall=1 td=$&clk_rise
  let margin[n] = arm_fall - settle
  meas tran level find v(q52) at=$&read
  let decided = 0
  if level > half
    let decided = 1
  end
  let wanted = 1 - n
  if decided ne wanted
    echo "Q52 did not take the side of T15 it was given in period $&n"
    let margin[n] = -1n
  end
  let n = n + 1
end
let margin_rise_ps = margin[0]*1e12
let margin_fall_ps = margin[1]*1e12
let decision_margin_ps = vecmin(margin)*1e12
echo "margin_rise_ps = $&margin_rise_ps"
echo "margin_fall_ps = $&margin_fall_ps"
echo "decision_margin_ps = $&decision_margin_ps"
.endc

.end
