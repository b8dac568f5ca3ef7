* ------------------------------------------------------------------
* tdc_predict.inc  Prediction conversion from the tap times
* ------------------------------------------------------------------
* One conversion at dt = 150 ps gives every tap's delay from its pin,
* and each position's predicted threshold is the difference of its two
* tap delays.

.control
set noaskquit

* Vectors made while a transient plot is current vanish with the next
* run, so every vector that outlives a run is made here, in const.
setplot const
let i = 0
let j = 0
let k = 0
let t_start = 0
let t_end = 0
let dt = 0
compose posi values 2 0 1 2 3 1 2 3 4 2 3 4 5 3 4 5
compose posj values 3 0 1 2 3 0 1 2 3 0 1 2 3 0 1 2
let half = supply/2
let pts = vector(8)
let tap_start = vector(6)
let tap_stop = vector(4)
let predicted = vector(16)
save start stop s0 s1 s2 s3 s4 s5
+ p0 p1 p2 p3
+ q00 q01 q02 q03 q10 q11 q12 q13 q20 q21 q22 q23
+ q30 q31 q32 q33 q40 q41 q42 q43 q50 q51 q52 q53
+ code0 code1 code2 code3 neg

let t_start = t_clk0 + start_early
let dt = 150p
let t_end = t_start + 1.5n
let pts[0] = 0
let pts[1] = 0
let pts[2] = t_start
let pts[3] = 0
let pts[4] = t_start + t_edge
let pts[5] = supply
let pts[6] = t_end + 1n
let pts[7] = supply
alter @VSTART[pwl] = pts
let pts[2] = t_start + dt
let pts[4] = t_start + dt + t_edge
alter @VSTOP[pwl] = pts
let pts[2] = t_start
let pts[4] = t_start + t_edge
tran 5p $&t_end

meas tran start_pin when v(start)=$&half rise=1
meas tran stop_pin when v(stop)=$&half rise=1
let i = 0
while i < 6
  meas tran tap when v(s$&i)=$&half rise=1
  let tap_start[i] = tap - start_pin
  let i = i + 1
end
let j = 0
while j < 4
  meas tran tap when v(p$&j)=$&half rise=1
  let tap_stop[j] = tap - stop_pin
  let j = j + 1
end

echo "k i j threshold_ps" > predicted.txt
let k = 0
while k < 16
  let i = posi[k]
  let j = posj[k]
  let predicted[k] = tap_start[i] - tap_stop[j]
  let shown = predicted[k]*1e12
  echo "$&k $&i $&j $&shown" >> predicted.txt
  let k = k + 1
end
.endc
