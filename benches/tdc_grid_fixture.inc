* ------------------------------------------------------------------
* tdc_grid_fixture.inc  Arbiter grid driven from tap buffers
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
