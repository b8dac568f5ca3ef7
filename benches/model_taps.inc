* ------------------------------------------------------------------
* model_taps.inc  Tap and ARM delays for the timed model
* ------------------------------------------------------------------
* One conversion at dt = 150 ps, as the prediction of the transfer
* bench, with both pins falling early in the period so that every tap
* resets inside the run.

.control
set noaskquit
setplot const
let t_start = t_clk0 + start_early
let t_fall = t_clk0 + fall_early
let t_end = t_fall + 0.8n
let half = supply/2
let pts = 0*vector(10)
let pts[2] = t_start
let pts[4] = t_start + t_edge
let pts[5] = supply
let pts[6] = t_fall
let pts[7] = supply
let pts[8] = t_fall + t_edge
alter @VSTART[pwl] = pts
let pts[2] = t_start + 150p
let pts[4] = t_start + 150p + t_edge
alter @VSTOP[pwl] = pts

save clk arm start stop s0 s1 s2 s3 s4 s5 p0 p1 p2 p3
tran 5p $&t_end

* pin edges
meas tran clk_rise when v(clk)=$&half rise=1
meas tran clk_fall when v(clk)=$&half fall=1
meas tran arm_up when v(arm)=$&half rise=1
meas tran arm_down when v(arm)=$&half fall=1
meas tran start_rise when v(start)=$&half rise=1
meas tran start_fall when v(start)=$&half fall=1
meas tran stop_rise when v(stop)=$&half rise=1
meas tran stop_fall when v(stop)=$&half fall=1

* delays in ps
let delay = (arm_up - clk_rise)*1e12
echo "arm_rise $&delay" > taps.par
let delay = (arm_down - clk_fall)*1e12
echo "arm_fall $&delay" >> taps.par
let i = 0
while i < 6
  meas tran tap_up when v(s$&i)=$&half rise=1
  meas tran tap_down when v(s$&i)=$&half fall=1
  let delay = (tap_up - start_rise)*1e12
  echo "tap_start $&i $&delay" >> taps.par
  let delay = (tap_down - start_fall)*1e12
  echo "reset_start $&i $&delay" >> taps.par
  let i = i + 1
end
let j = 0
while j < 4
  meas tran tap_up when v(p$&j)=$&half rise=1
  meas tran tap_down when v(p$&j)=$&half fall=1
  let delay = (tap_up - stop_rise)*1e12
  echo "tap_stop $&j $&delay" >> taps.par
  let delay = (tap_down - stop_fall)*1e12
  echo "reset_stop $&j $&delay" >> taps.par
  let j = j + 1
end
.endc
