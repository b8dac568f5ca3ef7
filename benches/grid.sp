Drivane arbiter grid bench
* ------------------------------------------------------------------
* grid.sp  Arbiter grid and ARM buffer bench
* ------------------------------------------------------------------

.include $ROOT/spice/tdc_arm.spice
.include $ROOT/benches/tdc_grid_fixture.inc

* ------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------

.control
save v(vdd) v(clk) v(arm) v(s0) v(s1) v(s2) v(s3) v(s4) v(s5)
+ v(p0) v(p1) v(p2) v(p3) v(q00)

* Values that cross a reset are kept as shell variables or parameters,
* because reset starts a new plot and the old vectors go out of scope.

* align the taps of each line to S0 and P0
tran 5p 2.5n
let half = v(vdd)[0]/2
set half = "$&half"
meas tran ts when v(s0)=$half rise=1
meas tran tp when v(p0)=$half rise=1
foreach i 1 2 3 4 5
  meas tran tap when v(s$i)=$half rise=1
  let trim = ts - tap
  alterparam cs$i = $&trim
end
foreach j 1 2 3
  meas tran tap when v(p$j)=$half rise=1
  let trim = tp - tap
  alterparam cp$j = $&trim
end
let skew0 = tp - ts
let lo    = -12e-12 - skew0
let hi    = 12e-12 - skew0
set skew0 = "$&skew0"
set lo    = "$&lo"
set hi    = "$&hi"
set dlo   = "-12e-12"
set dhi   = "12e-12"

* offset of XA00: tap difference (P0 minus S0) at which Q00 flips
* Each run lasts until just before ARM falls, so that a slow decision
* near the offset is read and not taken for a lost one.
repeat 7
  let mid = ($lo + $hi)/2
  set mid = "$&mid"
  alterparam skew1 = $mid
  reset
  tran 5p 2.5n
  meas tran ts when v(s0)=$half rise=1
  meas tran tp when v(p0)=$half rise=1
  let diff = tp - ts
  let qend = v(q00)[length(v(q00)) - 1]
  if qend > $half
    set hi  = "$mid"
    set dhi = "$&diff"
  else
    set lo  = "$mid"
    set dlo = "$&diff"
  end
end
let offset_ps = ($dlo + $dhi)/2*1e12
echo "offset_ps = $&offset_ps"

* two conversions, +2 ps then -2 ps at the taps
* Take the source-to-tap skew from the last bisection run on the start side
* rather than from the first run, because the taps move by about 0.4 ps
* when the pair rises together and all arbiters kick back at once.
let shift  = $dhi - $hi
let first  = 2e-12 - shift
let second = -2e-12 - shift
set first  = "$&first"
set second = "$&second"
alterparam skew1 = $first
alterparam skew2 = $second
reset
save v(vdd) v(clk) v(arm) i(vgrid)
+ v(s0) v(s1) v(s2) v(s3) v(s4) v(s5) v(p0) v(p1) v(p2) v(p3)
+ v(q00) v(q01) v(q02) v(q03) v(q10) v(q11) v(q12) v(q13)
+ v(q20) v(q21) v(q22) v(q23) v(q30) v(q31) v(q32) v(q33)
+ v(q40) v(q41) v(q42) v(q43) v(q50) v(q51) v(q52) v(q53)
tran 5p 10.3n
let vsup  = v(vdd)[0]
let high  = 0.9*vsup
let low   = 0.1*vsup
let tdec1 = 2.75e-9
let tmid  = 5.3e-9
let tdec2 = 7.75e-9
let tend  = 10.29e-9

meas tran tclk when v(clk)=$half rise=1
meas tran tarm when v(arm)=$half rise=1
let arm_delay_ps = (tarm - tclk)*1e12
echo "arm_delay_ps = $&arm_delay_ps"

* decisions, hold through precharge and settling after the later edge
* Settling is measured only where the decision is right, because the
* crossing it looks for is missing otherwise.
let decide = 0
let ok     = 1
foreach i 0 1 2 3 4 5
  meas tran tsr when v(s$i)=$half rise=2
  foreach j 0 1 2 3
    meas tran tpr  when v(p$j)=$half rise=1
    meas tran qd1  find v(q$i$j) at=$&tdec1
    meas tran qmid find v(q$i$j) at=$&tmid
    meas tran qd2  find v(q$i$j) at=$&tdec2
    meas tran qend find v(q$i$j) at=$&tend
    if qd1 > high & qmid > high
      meas tran tq1 when v(q$i$j)=$&high rise=1
      let decide = max(decide, tq1 - tpr)
    else
      let ok = 0
    end
    if qmid > high & qd2 < low & qend < low
      meas tran tq2 when v(q$i$j)=$&low fall=1 td=$&tmid
      let decide = max(decide, tq2 - tsr)
    else
      let ok = 0
    end
  end
end
* A wrong decision has no settling time, so it sets the figure past any limit
let decide_ps = decide*1e12
if ok = 0
  let decide_ps = 1e5
end
let hold_ok   = ok
echo "decide_ps = $&decide_ps"
echo "hold_ok = $&hold_ok"

meas tran charge integ i(vgrid) from=$&tmid to=$&tend
let grid_energy_fj = -charge*vsup*1e15
echo "grid_energy_fj = $&grid_energy_fj"
.endc

.end
