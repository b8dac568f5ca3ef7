Drivane bias: starving current over the trim codes
* ------------------------------------------------------------------
* bias.sp  Starving current over the 16 trim codes
* ------------------------------------------------------------------

.include $ROOT/benches/drivane.inc

.param b0=0 b1=0 b2=0 b3=1
.csparam held = {trim_code}

Vsup  vdd  0  {vdd}
Vt0   t0   0  {b0*vdd}
Vt1   t1   0  {b1*vdd}
Vt2   t2   0  {b2*vdd}
Vt3   t3   0  {b3*vdd}

Xbias vdd 0 t0 t1 t2 t3 vbn tdc_bias

* replica of a line starving device, drain held at mid-supply
Vdrain drain 0 {vdd/2}
Xrep  drain vbn 0 0 sky130_fd_pr__nfet_01v8 W=6.6 L=0.5 ad=1.914 as=1.914 pd=13.78 ps=13.78

.control
let current = vector(16)
let gate = vector(16)
let supply = vector(16)
let code = 0
while code < 16
  let w0 = code - 2*floor(code/2)
  let w1 = floor(code/2) - 2*floor(code/4)
  let w2 = floor(code/4) - 2*floor(code/8)
  let w3 = floor(code/8)
  alterparam b0 = $&w0
  alterparam b1 = $&w1
  alterparam b2 = $&w2
  alterparam b3 = $&w3
  reset
  op
  let current[code] = -i(vdrain)
  let gate[code] = v(vbn)
  let supply[code] = -i(vsup)
  let code = code + 1
end

let nominal = current[8]
let i_nom_ua = nominal*1e6
let vbn_v = gate[8]
let i_supply_ua = supply[held]*1e6
let trim_lo = current[0]/nominal
let trim_hi = current[15]/nominal
let steps = (current[1,15] - current[0,14])/nominal*100
let trim_step_min_pct = vecmin(steps)
let trim_step_max_pct = vecmax(steps)
echo "i_nom_ua = $&i_nom_ua"
echo "trim_lo = $&trim_lo"
echo "trim_hi = $&trim_hi"
echo "trim_step_min_pct = $&trim_step_min_pct"
echo "trim_step_max_pct = $&trim_step_max_pct"
echo "vbn_v = $&vbn_v"
echo "i_supply_ua = $&i_supply_ua"
.endc

.end
