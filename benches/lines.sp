Drivane lines: tap timing of both delay lines
* ------------------------------------------------------------------
* lines.sp  Tap timing of both delay lines at the held trim
* ------------------------------------------------------------------

.include $ROOT/benches/drivane.inc

.option klu

* Supply and held trim
VDD    vdd   0 {vdd}
VTRIM0 trim0 0 {vdd*trim_bit0}
VTRIM1 trim1 0 {vdd*trim_bit1}
VTRIM2 trim2 0 {vdd*trim_bit2}
VTRIM3 trim3 0 {vdd*trim_bit3}

* Grid armed before both lines launch together. Both inputs fall once
* the last tap has risen at the slowest corner and sample, so that the
* run ends soon after the lines are back at rest.
VCLK   clk_source   0 PWL(0 0 100p 0 {100p+t_edge} {vdd})
RCLK   clk_source   clk   {r_source}
VSTART start_source 0 PWL(0 0 200p 0 {200p+t_edge} {vdd} 1.25n {vdd} {1.25n+t_edge} 0)
RSTART start_source start {r_source}
VSTOP  stop_source  0 PWL(0 0 200p 0 {200p+t_edge} {vdd} 1.25n {vdd} {1.25n+t_edge} 0)
RSTOP  stop_source  stop  {r_source}

.include $ROOT/benches/tdc_blocks.inc

.control
save vdd start stop vbn s0 s1 s2 s3 s4 s5
+ p0 p1 p2 p3
tran 5p 2.1n
let half = v(vdd)[0]/2

* rising taps
meas tran rs0 when v(s0)=$&half rise=1
meas tran rs1 when v(s1)=$&half rise=1
meas tran rs2 when v(s2)=$&half rise=1
meas tran rs3 when v(s3)=$&half rise=1
meas tran rs4 when v(s4)=$&half rise=1
meas tran rs5 when v(s5)=$&half rise=1
meas tran rp0 when v(p0)=$&half rise=1
meas tran rp1 when v(p1)=$&half rise=1
meas tran rp2 when v(p2)=$&half rise=1
meas tran rp3 when v(p3)=$&half rise=1

* falling edges
meas tran fstart when v(start)=$&half fall=1
meas tran fstop when v(stop)=$&half fall=1
meas tran fs0 when v(s0)=$&half fall=1
meas tran fs1 when v(s1)=$&half fall=1
meas tran fs2 when v(s2)=$&half fall=1
meas tran fs3 when v(s3)=$&half fall=1
meas tran fs4 when v(s4)=$&half fall=1
meas tran fs5 when v(s5)=$&half fall=1
meas tran fp0 when v(p0)=$&half fall=1
meas tran fp1 when v(p1)=$&half fall=1
meas tran fp2 when v(p2)=$&half fall=1
meas tran fp3 when v(p3)=$&half fall=1

let t1 = (rs5 - rs0)/5
let t2 = (rp3 - rp0)/3
let t1_ps = t1*1e12
let t2_ps = t2*1e12
let ratio_err_pct = 100*((t1/t2)/(4/3) - 1)
let step_ps = (t1 - t2)*1e12
let offset_ps = ((rs0 - rp0) - (t1 - t2))*1e12

* worst tap spacing against its line's mean
let spacing_start = vector(5)
let spacing_start[0] = rs1 - rs0
let spacing_start[1] = rs2 - rs1
let spacing_start[2] = rs3 - rs2
let spacing_start[3] = rs4 - rs3
let spacing_start[4] = rs5 - rs4
let spacing_stop = vector(3)
let spacing_stop[0] = rp1 - rp0
let spacing_stop[1] = rp2 - rp1
let spacing_stop[2] = rp3 - rp2
let error_start = vecmax(abs(spacing_start - t1))/t1*100
let error_stop = vecmax(abs(spacing_stop - t2))/t2*100
let errors = vector(2)
let errors[0] = error_start
let errors[1] = error_stop
let spacing_err_pct = vecmax(errors)
let spacing_ok = 0
if spacing_err_pct < 5
  let spacing_ok = 1
end

* the global reset makes the last tap to fall any one of them
let resets = vector(10)
let resets[0] = fs0 - fstart
let resets[1] = fs1 - fstart
let resets[2] = fs2 - fstart
let resets[3] = fs3 - fstart
let resets[4] = fs4 - fstart
let resets[5] = fs5 - fstart
let resets[6] = fp0 - fstop
let resets[7] = fp1 - fstop
let resets[8] = fp2 - fstop
let resets[9] = fp3 - fstop
let reset_ps = vecmax(resets)*1e12

* VBN's largest excursion from its value before the launch
meas tran vbn_rest find v(vbn) at=190p
meas tran vbn_high max v(vbn) from=190p to=2.1n
meas tran vbn_low min v(vbn) from=190p to=2.1n
let vbn_kick_mv = 1e3*max(vbn_high - vbn_rest, vbn_rest - vbn_low)

echo "t1_ps = $&t1_ps"
echo "t2_ps = $&t2_ps"
echo "ratio_err_pct = $&ratio_err_pct"
echo "step_ps = $&step_ps"
echo "spacing_err_pct = $&spacing_err_pct"
echo "spacing_ok = $&spacing_ok"
echo "offset_ps = $&offset_ps"
echo "reset_ps = $&reset_ps"
echo "vbn_kick_mv = $&vbn_kick_mv"
.endc

.end
