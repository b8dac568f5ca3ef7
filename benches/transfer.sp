Drivane transfer: thresholds, linearity and back-to-back conversions
* ------------------------------------------------------------------
* transfer.sp  Thresholds, linearity and conversions at 200 MS/s
* ------------------------------------------------------------------

.include $ROOT/benches/tdc_bench.inc
.include $ROOT/benches/tdc_cosim.inc
.include $ROOT/benches/tdc_predict.inc

.control
setplot const
let threshold = vector(16)
let widen = 0
let fresh = 0
let centre = 0
let correction = 0
let low_known = 0
let high_known = 0
let kind = 0
let found = 0
let searches = 0
let low = 0
let high = 0
let trial = 0
let found_ps = 0

* ------------------------------------------------------------------
* Threshold search
* ------------------------------------------------------------------
* Each threshold is bisected to 1 ps in a 4 ps window about its
* prediction, corrected by the mean error of the thresholds found so
* far. A window end is simulated only when the result lands on it, and
* the window moves by 4 ps when the threshold lies outside it. A
* conversion stops once the arbiter under test has had 0.7 ns to decide.

echo "k i j threshold_ps" > thresholds.txt
let k = 0
let fresh = 1
while k < 16
  let i = posi[k]
  let j = posj[k]
  if fresh = 1
    let centre = predicted[k]
    if k > 0
      let centre = centre + correction/k
    end
    let low = centre - 2p
    let high = centre + 2p
    let low_known = 0
    let high_known = 0
    let fresh = 0
  end
  let kind = 0
  let trial = (low + high)/2
  if high - low < 1.01p
    if low_known = 0
      let kind = 1
      let trial = low
    else
      let kind = 2
      let trial = high
    end
  end

  let t_end = t_start + tap_start[i] + 0.7n
  if trial > 0
    let t_end = t_end + trial
  end
  let pts[6] = t_end + 1n
  alter @VSTART[pwl] = pts
  let pts[2] = t_start + trial
  let pts[4] = t_start + trial + t_edge
  alter @VSTOP[pwl] = pts
  let pts[2] = t_start
  let pts[4] = t_start + t_edge
  tran 5p $&t_end
  let searches = searches + 1
  let qv = v(q$&i$&j)
  let q_end = qv[length(qv)-1]

  if kind = 0
    if q_end > half
      let high = trial
      let high_known = 1
    else
      let low = trial
      let low_known = 1
    end
  end
  if kind = 1
    if q_end > half
      let high = low
      let high_known = 1
      let low = low - 4p
      let widen = widen + 1
    else
      let low_known = 1
    end
  end
  if kind = 2
    if q_end > half
      let high_known = 1
    else
      let low = high
      let low_known = 1
      let high = high + 4p
      let widen = widen + 1
    end
  end

  if high - low < 1.01p
    if low_known = 1
      if high_known = 1
        let found = (low + high)/2
        let found_ps = found*1e12
        echo "$&k $&i $&j $&found_ps" >> thresholds.txt
        let threshold[k] = found
        let correction = correction + found - predicted[k]
        let k = k + 1
        let fresh = 1
      end
    end
  end
  if widen > 6
    echo "threshold search: no bracket for k = $&k"
    quit 1
  end
end
echo "searches = $&searches"
echo "window_moves = $&widen"

* ------------------------------------------------------------------
* Conversions back to back at 200 MS/s
* ------------------------------------------------------------------
* Order alternates low and high codes. Each threshold is approached
* 0.1 LSB from alternate sides, then -0.1 and 16.1 steps from zero,
* and one period has no STOP. START alternates early and late in its
* window, and a late fall precedes every early start.

let step = (threshold[15] - threshold[1])/14
compose sequence values 0 16 1 15 2 14 3 13 4 12 5 11 6 10 7 9 8 17
let count = length(sequence)
let start_points = 0*vector(2 + 8*count)
let stop_points = 0*vector(2 + 8*count)
echo "n clk_s start_s stop_s fall_s dt_s fixed_code" > conversions.txt
let n = 0
while n < count
  let clk_rise = t_clk0 + n*t_period
  let rise = clk_rise + start_early
  let fall = clk_rise + fall_early
  if n - 2*floor(n/2) = 1
    let rise = clk_rise + start_late
    let fall = clk_rise + fall_late
  end
  let target = sequence[n]
  let fixed = -1
  let stop_level = supply
  if target = 0
    let dt = -0.1*step
    let fixed = 0
  end
  if target = 16
    let dt = 16.1*step
    let fixed = 15
  end
  if target = 17
    let dt = 0
    let fixed = 15
    let stop_level = 0
  end
  if fixed < 0
    let dt = threshold[target] + 0.1*step
    if n - 2*floor(n/2) = 1
      let dt = threshold[target] - 0.1*step
    end
  end

  let base = 2 + 8*n
  let start_points[base] = rise
  let start_points[base + 1] = 0
  let start_points[base + 2] = rise + t_edge
  let start_points[base + 3] = supply
  let start_points[base + 4] = fall
  let start_points[base + 5] = supply
  let start_points[base + 6] = fall + t_edge
  let start_points[base + 7] = 0
  let stop_points[base] = rise + dt
  let stop_points[base + 1] = 0
  let stop_points[base + 2] = rise + dt + t_edge
  let stop_points[base + 3] = stop_level
  let stop_points[base + 4] = fall
  let stop_points[base + 5] = stop_level
  let stop_points[base + 6] = fall + t_edge
  let stop_points[base + 7] = 0

  let stop_at = rise + dt
  if stop_level = 0
    let stop_at = -1
  end
  echo "$&n $&clk_rise $&rise $&stop_at $&fall $&dt $&fixed" >> conversions.txt
  let n = n + 1
end
alter @VSTART[pwl] = start_points
alter @VSTOP[pwl] = stop_points

let t_end = t_clk0 + count*t_period
save vdd vdd#branch valid arm
save xgrid.xa00.outs xgrid.xa00.outp xgrid.xa01.outs xgrid.xa01.outp xgrid.xa02.outs xgrid.xa02.outp xgrid.xa03.outs xgrid.xa03.outp
save xgrid.xa10.outs xgrid.xa10.outp xgrid.xa11.outs xgrid.xa11.outp xgrid.xa12.outs xgrid.xa12.outp xgrid.xa13.outs xgrid.xa13.outp
save xgrid.xa20.outs xgrid.xa20.outp xgrid.xa21.outs xgrid.xa21.outp xgrid.xa22.outs xgrid.xa22.outp xgrid.xa23.outs xgrid.xa23.outp
save xgrid.xa30.outs xgrid.xa30.outp xgrid.xa31.outs xgrid.xa31.outp xgrid.xa32.outs xgrid.xa32.outp xgrid.xa33.outs xgrid.xa33.outp
save xgrid.xa40.outs xgrid.xa40.outp xgrid.xa41.outs xgrid.xa41.outp xgrid.xa42.outs xgrid.xa42.outp xgrid.xa43.outs xgrid.xa43.outp
save xgrid.xa50.outs xgrid.xa50.outp xgrid.xa51.outs xgrid.xa51.outp xgrid.xa52.outs xgrid.xa52.outp xgrid.xa53.outs xgrid.xa53.outp
tran 5p $&t_end

* A control logic that never ran leaves valid low and every code at 0
let valid_level = vecmax(v(valid))
if valid_level < half
  echo "transfer: valid never rose, so the control logic did not run"
  quit 1
end

let window_end = t_end - 1p
meas tran supply_current avg i(VDD) from=$&t_clk0 to=$&window_end
let power_mw = -supply_current*supply*1e3
echo "power_mw = $&power_mw"

* Nodes that must be back at rest before the next START
let rest_low_s0 = v(s0)
let rest_low_s1 = v(s1)
let rest_low_s2 = v(s2)
let rest_low_s3 = v(s3)
let rest_low_s4 = v(s4)
let rest_low_s5 = v(s5)
let rest_low_p0 = v(p0)
let rest_low_p1 = v(p1)
let rest_low_p2 = v(p2)
let rest_low_p3 = v(p3)
let rest_high_a00_outs = v(xgrid.xa00.outs)
let rest_high_a00_outp = v(xgrid.xa00.outp)
let rest_high_a01_outs = v(xgrid.xa01.outs)
let rest_high_a01_outp = v(xgrid.xa01.outp)
let rest_high_a02_outs = v(xgrid.xa02.outs)
let rest_high_a02_outp = v(xgrid.xa02.outp)
let rest_high_a03_outs = v(xgrid.xa03.outs)
let rest_high_a03_outp = v(xgrid.xa03.outp)
let rest_high_a10_outs = v(xgrid.xa10.outs)
let rest_high_a10_outp = v(xgrid.xa10.outp)
let rest_high_a11_outs = v(xgrid.xa11.outs)
let rest_high_a11_outp = v(xgrid.xa11.outp)
let rest_high_a12_outs = v(xgrid.xa12.outs)
let rest_high_a12_outp = v(xgrid.xa12.outp)
let rest_high_a13_outs = v(xgrid.xa13.outs)
let rest_high_a13_outp = v(xgrid.xa13.outp)
let rest_high_a20_outs = v(xgrid.xa20.outs)
let rest_high_a20_outp = v(xgrid.xa20.outp)
let rest_high_a21_outs = v(xgrid.xa21.outs)
let rest_high_a21_outp = v(xgrid.xa21.outp)
let rest_high_a22_outs = v(xgrid.xa22.outs)
let rest_high_a22_outp = v(xgrid.xa22.outp)
let rest_high_a23_outs = v(xgrid.xa23.outs)
let rest_high_a23_outp = v(xgrid.xa23.outp)
let rest_high_a30_outs = v(xgrid.xa30.outs)
let rest_high_a30_outp = v(xgrid.xa30.outp)
let rest_high_a31_outs = v(xgrid.xa31.outs)
let rest_high_a31_outp = v(xgrid.xa31.outp)
let rest_high_a32_outs = v(xgrid.xa32.outs)
let rest_high_a32_outp = v(xgrid.xa32.outp)
let rest_high_a33_outs = v(xgrid.xa33.outs)
let rest_high_a33_outp = v(xgrid.xa33.outp)
let rest_high_a40_outs = v(xgrid.xa40.outs)
let rest_high_a40_outp = v(xgrid.xa40.outp)
let rest_high_a41_outs = v(xgrid.xa41.outs)
let rest_high_a41_outp = v(xgrid.xa41.outp)
let rest_high_a42_outs = v(xgrid.xa42.outs)
let rest_high_a42_outp = v(xgrid.xa42.outp)
let rest_high_a43_outs = v(xgrid.xa43.outs)
let rest_high_a43_outp = v(xgrid.xa43.outp)
let rest_high_a50_outs = v(xgrid.xa50.outs)
let rest_high_a50_outp = v(xgrid.xa50.outp)
let rest_high_a51_outs = v(xgrid.xa51.outs)
let rest_high_a51_outp = v(xgrid.xa51.outp)
let rest_high_a52_outs = v(xgrid.xa52.outs)
let rest_high_a52_outp = v(xgrid.xa52.outp)
let rest_high_a53_outs = v(xgrid.xa53.outs)
let rest_high_a53_outp = v(xgrid.xa53.outp)
set wr_singlescale
set wr_vecnames
wrdata wave.dat vdd arm start stop code0 code1 code2 code3 neg q00 q11 q22 q33 q10 q21 q32 q43
+ q20 q31 q42 q53 q30 q41 q52 q23
+ rest_low_s0 rest_low_s1 rest_low_s2 rest_low_s3 rest_low_s4 rest_low_s5 rest_low_p0 rest_low_p1 rest_low_p2 rest_low_p3
+ rest_high_a00_outs rest_high_a00_outp rest_high_a01_outs rest_high_a01_outp rest_high_a02_outs rest_high_a02_outp rest_high_a03_outs rest_high_a03_outp
+ rest_high_a10_outs rest_high_a10_outp rest_high_a11_outs rest_high_a11_outp rest_high_a12_outs rest_high_a12_outp rest_high_a13_outs rest_high_a13_outp
+ rest_high_a20_outs rest_high_a20_outp rest_high_a21_outs rest_high_a21_outp rest_high_a22_outs rest_high_a22_outp rest_high_a23_outs rest_high_a23_outp
+ rest_high_a30_outs rest_high_a30_outp rest_high_a31_outs rest_high_a31_outp rest_high_a32_outs rest_high_a32_outp rest_high_a33_outs rest_high_a33_outp
+ rest_high_a40_outs rest_high_a40_outp rest_high_a41_outs rest_high_a41_outp rest_high_a42_outs rest_high_a42_outp rest_high_a43_outs rest_high_a43_outp
+ rest_high_a50_outs rest_high_a50_outp rest_high_a51_outs rest_high_a51_outp rest_high_a52_outs rest_high_a52_outp rest_high_a53_outs rest_high_a53_outp
.endc

.end
