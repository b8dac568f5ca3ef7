Drivane start line: tap spacing into its arbiters
* ------------------------------------------------------------------
* line_start_block.sp  Start line into its arbiters, held trim
* ------------------------------------------------------------------

.include $ROOT/benches/drivane.inc
.include $ROOT/spice/tdc_bias.spice
.include $ROOT/spice/tdc_arbiter.spice

.option klu

* ------------------------------------------------------------------
* Supply, bias and drive
* ------------------------------------------------------------------

VDD    vdd   0 {vdd}
VTRIM0 trim0 0 {vdd*trim_bit0}
VTRIM1 trim1 0 {vdd*trim_bit1}
VTRIM2 trim2 0 {vdd*trim_bit2}
VTRIM3 trim3 0 {vdd*trim_bit3}
XBIAS  vdd 0 trim0 trim1 trim2 trim3 vbn tdc_bias

* Arbiters armed before the line launches
VARM   arm          0 PWL(0 0 100p 0 {100p+t_edge} {vdd})
VIN    in_source    0 PWL(0 0 200p 0 {200p+t_edge} {vdd} 1.6n {vdd} {1.6n+t_edge} 0)
RIN    in_source    in {r_source}

XLINE  vdd 0 in vbn s0 s1 s2 s3 s4 s5 tdc_line_start

* ------------------------------------------------------------------
* Tap loads: the four arbiters of each row, stop taps held low
* ------------------------------------------------------------------

XA00   vdd 0 arm s0  0   q00 tdc_arbiter
XA01   vdd 0 arm s0  0   q01 tdc_arbiter
XA02   vdd 0 arm s0  0   q02 tdc_arbiter
XA03   vdd 0 arm s0  0   q03 tdc_arbiter

XA10   vdd 0 arm s1  0   q10 tdc_arbiter
XA11   vdd 0 arm s1  0   q11 tdc_arbiter
XA12   vdd 0 arm s1  0   q12 tdc_arbiter
XA13   vdd 0 arm s1  0   q13 tdc_arbiter

XA20   vdd 0 arm s2  0   q20 tdc_arbiter
XA21   vdd 0 arm s2  0   q21 tdc_arbiter
XA22   vdd 0 arm s2  0   q22 tdc_arbiter
XA23   vdd 0 arm s2  0   q23 tdc_arbiter

XA30   vdd 0 arm s3  0   q30 tdc_arbiter
XA31   vdd 0 arm s3  0   q31 tdc_arbiter
XA32   vdd 0 arm s3  0   q32 tdc_arbiter
XA33   vdd 0 arm s3  0   q33 tdc_arbiter

XA40   vdd 0 arm s4  0   q40 tdc_arbiter
XA41   vdd 0 arm s4  0   q41 tdc_arbiter
XA42   vdd 0 arm s4  0   q42 tdc_arbiter
XA43   vdd 0 arm s4  0   q43 tdc_arbiter

XA50   vdd 0 arm s5  0   q50 tdc_arbiter
XA51   vdd 0 arm s5  0   q51 tdc_arbiter
XA52   vdd 0 arm s5  0   q52 tdc_arbiter
XA53   vdd 0 arm s5  0   q53 tdc_arbiter

* ------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------

.control
save vdd in s0 s1 s2 s3 s4 s5
tran 2p 2.4n
let half = v(vdd)[0]/2

* rising taps
meas tran r0 when v(s0)=$&half rise=1
meas tran r1 when v(s1)=$&half rise=1
meas tran r2 when v(s2)=$&half rise=1
meas tran r3 when v(s3)=$&half rise=1
meas tran r4 when v(s4)=$&half rise=1
meas tran r5 when v(s5)=$&half rise=1

* mean stage delay and worst tap spacing against it
let t1 = (r5 - r0)/5
let t1_ps = t1*1e12
let spacing = vector(5)
let spacing[0] = r1 - r0
let spacing[1] = r2 - r1
let spacing[2] = r3 - r2
let spacing[3] = r4 - r3
let spacing[4] = r5 - r4
let spacing_err_pct = vecmax(abs(spacing - t1))/t1*100

echo "t1_ps = $&t1_ps"
echo "spacing_err_pct = $&spacing_err_pct"
.endc

.end
