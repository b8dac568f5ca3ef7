Drivane arbiter grid bench
* ------------------------------------------------------------------
* grid.sp  Arbiter grid and ARM buffer bench
* ------------------------------------------------------------------

.param skew1 = 0
.param skew2 = 0
.param t0    = 0.3n
.param edge  = 40p
.param lead  = 0.5n
.param width = 2.5n
.param cs0 = 0 cs1 = 0 cs2 = 0 cs3 = 0 cs4 = 0 cs5 = 0
.param cp0 = 0 cp1 = 0 cp2 = 0 cp3 = 0

* ------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------

Vbench vdd  0 {vdd}
Vgrid  vddg 0 {vdd}

* ------------------------------------------------------------------
* Clock and ARM
* ------------------------------------------------------------------

* The first CLK edge is delayed by t0 so that the run starts in precharge.
Vclk   clksrc 0 PWL(0 0 {t0} 0 {t0+edge} {vdd} {t0+2.5n} {vdd} {t0+2.5n+edge} 0
+                   {t0+5n} 0 {t0+5n+edge} {vdd} {t0+7.5n} {vdd} {t0+7.5n+edge} 0)
Rclk   clksrc clk 200

.include $ROOT/spice/tdc_arm.spice
XARM   vddg 0 clk arm tdc_arm

* ------------------------------------------------------------------
* Tap drivers
* ------------------------------------------------------------------

* The two inverters of a line's tap buffer, driven from a sharp edge.
.subckt tap_driver VDD VSS IN TAP scale=1
XMP1  node IN   VDD VDD sky130_fd_pr__pfet_01v8 W=1             L=0.15 ad=0.29              as=0.29              pd=2.58                  ps=2.58                   $ as the lines' tap input
XMN1  node IN   VSS VSS sky130_fd_pr__nfet_01v8 W=3             L=0.15 ad=0.87              as=0.87              pd=6.58                  ps=6.58
XMP2  TAP  node VDD VDD sky130_fd_pr__pfet_01v8 W={6*scale}     L=0.15 ad={6*scale*0.29}    as={6*scale*0.29}    pd={2*(6*scale+0.29)}    ps={2*(6*scale+0.29)}     $ 1.5x on stop taps for six loads
XMN2  TAP  node VSS VSS sky130_fd_pr__nfet_01v8 W={1.5*scale}   L=0.15 ad={1.5*scale*0.29}  as={1.5*scale*0.29}  pd={2*(1.5*scale+0.29)}  ps={2*(1.5*scale+0.29)}
.ends tap_driver

* START and STOP, one source a tap
* Every tap has its own source and delay trim (cs, cp) so that the bench can
* cancel the mismatch of its own drivers and give every pair the same skew.
.subckt edge_source OUT delay=0 skew1=0 skew2=0
V1 OUT 0 PWL(0 0 {t0+lead+delay+skew1} 0 {t0+lead+delay+skew1+edge} {vdd} {t0+lead+width} {vdd} {t0+lead+width+edge} 0
+            {t0+5n+lead+delay+skew2} 0 {t0+5n+lead+delay+skew2+edge} {vdd} {t0+5n+lead+width} {vdd} {t0+5n+lead+width+edge} 0)
.ends edge_source

* start taps, four arbiters each
XVS0 ss0 edge_source delay={cs0}
RS0 ss0 ds0 200
XVS1 ss1 edge_source delay={cs1}
RS1 ss1 ds1 200
XVS2 ss2 edge_source delay={cs2}
RS2 ss2 ds2 200
XVS3 ss3 edge_source delay={cs3}
RS3 ss3 ds3 200
XVS4 ss4 edge_source delay={cs4}
RS4 ss4 ds4 200
XVS5 ss5 edge_source delay={cs5}
RS5 ss5 ds5 200
XDS0 vdd 0 ds0 s0 tap_driver scale=1
XDS1 vdd 0 ds1 s1 tap_driver scale=1
XDS2 vdd 0 ds2 s2 tap_driver scale=1
XDS3 vdd 0 ds3 s3 tap_driver scale=1
XDS4 vdd 0 ds4 s4 tap_driver scale=1
XDS5 vdd 0 ds5 s5 tap_driver scale=1

* stop taps, six arbiters each
XVP0 sp0 edge_source delay={cp0} skew1={skew1} skew2={skew2}
RP0 sp0 dp0 200
XVP1 sp1 edge_source delay={cp1} skew1={skew1} skew2={skew2}
RP1 sp1 dp1 200
XVP2 sp2 edge_source delay={cp2} skew1={skew1} skew2={skew2}
RP2 sp2 dp2 200
XVP3 sp3 edge_source delay={cp3} skew1={skew1} skew2={skew2}
RP3 sp3 dp3 200
XDP0 vdd 0 dp0 p0 tap_driver scale=1.5
XDP1 vdd 0 dp1 p1 tap_driver scale=1.5
XDP2 vdd 0 dp2 p2 tap_driver scale=1.5
XDP3 vdd 0 dp3 p3 tap_driver scale=1.5

* ------------------------------------------------------------------
* Grid and encoder input loads
* ------------------------------------------------------------------

XGRID vddg 0 arm s0 s1 s2 s3 s4 s5 p0 p1 p2 p3
+ q00 q01 q02 q03 q10 q11 q12 q13 q20 q21 q22 q23
+ q30 q31 q32 q33 q40 q41 q42 q43 q50 q51 q52 q53 tdc_grid

* encoder inputs, about 5 fF each
XCQ00 q00 0 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XCQ01 q01 0 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XCQ02 q02 0 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XCQ03 q03 0 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XCQ10 q10 0 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XCQ11 q11 0 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XCQ12 q12 0 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XCQ13 q13 0 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XCQ20 q20 0 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XCQ21 q21 0 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XCQ22 q22 0 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XCQ23 q23 0 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XCQ30 q30 0 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XCQ31 q31 0 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XCQ32 q32 0 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XCQ33 q33 0 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XCQ40 q40 0 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XCQ41 q41 0 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XCQ42 q42 0 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XCQ43 q43 0 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XCQ50 q50 0 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XCQ51 q51 0 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XCQ52 q52 0 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XCQ53 q53 0 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4

* Clear every held output before the first decision, so that the first
* decision is a real 0 to 1 transition.
.ic v(xgrid.xa00.qs)=0 v(xgrid.xa01.qs)=0 v(xgrid.xa02.qs)=0 v(xgrid.xa03.qs)=0
.ic v(xgrid.xa10.qs)=0 v(xgrid.xa11.qs)=0 v(xgrid.xa12.qs)=0 v(xgrid.xa13.qs)=0
.ic v(xgrid.xa20.qs)=0 v(xgrid.xa21.qs)=0 v(xgrid.xa22.qs)=0 v(xgrid.xa23.qs)=0
.ic v(xgrid.xa30.qs)=0 v(xgrid.xa31.qs)=0 v(xgrid.xa32.qs)=0 v(xgrid.xa33.qs)=0
.ic v(xgrid.xa40.qs)=0 v(xgrid.xa41.qs)=0 v(xgrid.xa42.qs)=0 v(xgrid.xa43.qs)=0
.ic v(xgrid.xa50.qs)=0 v(xgrid.xa51.qs)=0 v(xgrid.xa52.qs)=0 v(xgrid.xa53.qs)=0

.options klu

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
