.. ------------------------------------------------------------------
.. design_notes.rst  Design failures met, with cause and fix
.. ------------------------------------------------------------------

=====================
Drivane design notes
=====================

Each note records a failure met while the blocks and benches were built,
its cause and the fix now in the design. Figures are from runs at the
corner named, on the schematics up to note 1.3 and in sections 2 to 6
except where a note says the blocks were drawn and extracted.

1 Bias
======

1.1 Uneven trim steps
---------------------

The first trim legs were W = 1 um low-Vt devices and the current steps
between adjacent codes ranged from 2.2 to 5.6 percent of nominal. Narrow
low-Vt devices carry 0.48 uA/um against 0.62 uA/um for wide ones, so the
binary weights were not binary. The trim unit is now W = 8 um, L = 2 um,
and the steps lie between 2.4 and 2.7 percent at tt.

1.2 Mirror legs near triode
---------------------------

With L = 1 um PMOS mirror devices the threshold is about 1 V, the
source-gate voltage was 1.27 V and the leg node sat at 0.53 V, at the edge
of saturation. The mirror now uses L = 0.5 um with wide devices.

1.3 Trim span narrower than planned
-----------------------------------

The PMOS mirror and the short VBN diode compress the trim to 0.79 to 1.17
of the nominal current instead of 0.75 to 1.25. At tt this still moves the
step from 23.5 ps (code 0) to 17.9 ps (code 15), about 0.4 ps a code,
which covers the 20 ps target with margin. No change.

1.4 MIM top plates left open
----------------------------

The first drawn bias showed three separate capacitor groups in LVS. The
kit generator's metal4 top plate ends 1 um below the top edge of its
cell, so the straps that join the six MIM units stopped short of it. The
straps now run down onto each plate.

1.5 Latch-up rule on the PMOS mirror
------------------------------------

The kit's KLayout deck found 21 errors of rule LU.3 on the first drawn
bias, because the 24 um fingers of the PMOS mirror lay more than 15 um
from the n-tap of the supply rail. An n-tap row under their gates, fed
from the source columns, clears it.

1.6 Resistor drawn as five segments
-----------------------------------

The 166 um resistor is drawn as five segments of 33.2 um in series with
a dummy strip at each end. Magic extracts each segment as 33.0 um, so
the total is 165 um (0.6 percent short, inside LVS's 1 percent), and
with the extra contact heads the replica current at code 8 is 515.3 uA
against 517.0 uA on the schematic at tt. The generic res_high_po kind
has no generator of its own, so the 0.35 um variant's generator draws
it and Magic extracts it under that name, which netgen accepts.

1.7 Static current cut to a quarter
-----------------------------------

The bias drew 327 uA at tt, 0.59 of the core's 2.82 mW, most of it in
four VBN diodes of 64 uA each. The diode is now one 0.42/0.15 um device
at the same current density, the PMOS mirror is 1:4 instead of 1:8,
and the reference and trim units are W = 4 um instead of 8 um at the
same L = 2 um, with the resistor twice as long. The block draws 93.0 uA
at tt, 66.3 uA at ss_cold and 126.7 uA at ff_hot at code 11 (88.2 uA
at tt at the held code 9 of note 2.14), and the line current
stays within 0.12 percent of the former design at every corner, both
temperature ends and every code (bias bench and a starver replica,
extracted). Three faults were met on the way. Half-density units at
L = 4 um tracked the former current by -1.1 percent at tt, +1.2 at
ss_cold and -3.1 at ff_hot, because the longer channel moves the low-Vt
diode's VT and its corner shift, so the units kept L = 2 um. The doubled
resistor then left an offset of -0.66 to -0.95 percent from the narrow
W = 4 um reference diode's VT, and eleven segments of 29.64 um, split
the same way in the schematic because the model adds a contact
resistance to each, bring it within 0.09 percent. The first redraw
shorted lf to l3 in LVS, because the longer resistor moved a switch's
source column onto a trim drain's column, so the script now places the
switches clear of the drain columns and stops on any overlap of two
nets' metal1 columns. VBN's excursion during a conversion is set by
the charge shared onto the 9.6 pF MIM, not by the diode's gm: +3.55 mV
at tt (+3.33 mV before) and 0.07 mV left at the next launch (scratch
copy of the lines bench, extracted, run to 5.2 ns). The MIM is kept.

The single diode has a quarter of the four diodes' area, so VBN's own
mismatch is twice as large and moves the current of a whole sample. In
the CI run of commit ed7921c the t1 sigma of the lines bench at ss_cold
is 2.8 ps against 1.33 ps before, and at the held code the step of 8 of
the 20 codes samples lies above 28 ps (26.19 to 29.02 ps). The t1/t2
sigma, the tap spacing and the narrowest code do not depend on VBN and
are unchanged. A part's own trim at typical removes the common gain
error, but the narrow-width corner shift that keeps the step inside its
limits over the corners needs the diode narrow and short, so a larger
diode at the same density is not a free fix. A stack of narrow diodes
in series and parallel would keep both and was not tried.

2 Delay lines
=============

2.1 Slow stages with large starving devices
-------------------------------------------

Starving devices of about 5 um^2 (L = 0.5 to 1 um) gave stages of 140 to
500 ps, because the starving device's channel charge was drawn from the
starved node on every edge and exceeded that node's own swing charge. The
starving devices were then made L = 0.15 um. Once the switch sat above
the starving device (note 2.5), its channel no longer hung on the starved
node, and the starving devices are now 6.6/0.5 um in both lines (notes
2.7 to 2.9).

2.2 Ratio drift at ss_cold
--------------------------

A stage cannot go below about 45 ps even at full current. The stop line
was mostly this fixed delay and the start line mostly current-controlled,
so t1/t2 drifted by -5.2 percent at ss_cold. The start line's fast inverter
and switch were made weaker so that both lines hold a similar share of
fixed delay. The three corners then lie within 0.7 percent. The ratio at
the ends of the temperature range with typical process (+3.7 percent at
-20 C and -2.0 percent at 85 C) is still outside the 1.5 percent budget.

2.3 Slow reset at ss_cold
-------------------------

The stage PMOS fought the starving device until the input switch turned
off, and the lines took 1.34 ns to return at ss_cold. Each stage now has a
reset PMOS driven from the launch buffer when IN falls, and the lines
return in 0.9 ns at ss_cold.

2.4 Offset of tap 0
-------------------

A weak reset driver left the stage-0 reset device on while stage 0
discharged, which put a 28 ps offset on T(0, 0). The reset driver is now
4/2 um and the first launch inverter 2/1 um. The last stage of the stop tap
buffer is 1.76 times the start one, not 1.5, which brought the tap-0
offset to within 3 ps at tt.

2.5 First conversion after rest slower than the next
----------------------------------------------------

The first lines had the starving device above the input switch. At rest
the node between them charged towards VBN - VT through the starving
device, which is near cutoff there. It stood at 0.92 V (start) and 0.99 V
(stop) at the operating point but only at 0.65 and 0.69 V five
nanoseconds after an edge. A stage that starts from a fuller node is
slower, so the first conversion after the operating point ran 2 to 4
percent slower than the next ones (t1 80.4 against 78.9 ps, t2 59.9
against 57.7 ps at tt). The threshold search, which starts every
conversion from the operating point, then found thresholds up to 5 ps
away from those of conversions at 200 MS/s, and the back-to-back run
read 6 wrong codes at tt and at ss_cold with intervals 2 ps from a
threshold. The same effect would slow any conversion that follows a
period without START. The switch now sits above the starving device, so
that node rests at VSS every period, and the first and later edges agree
within 0.1 ps in t1 and t2. The starving widths were set again for 80 and
60 ps at tt.

2.6 Ratio drift over corners after the stack change
---------------------------------------------------

With the new stack order the start line's stage is mostly set by its
starving current and the stop line's about half by its fast inverter and
loads. Starved delay grows by about 1.45 times at ss_cold and NMOS-limited
delay by about 1.2 times, so t1/t2 drifts by +2.5 percent at ss_cold and
-2.3 percent at ff_hot, and the step at ss_cold rose from 26.8 to 29.5 ps
(line bench, schematic). A weaker fast PMOS in the stop line moves the
drift the other way, because PMOS-limited delay grows by about 2.3 times
at ss_cold, but it also moves the tap-0 offset by up to 18 ps. Both
together are left for the corner work, and the rows that this leaves
unmet are in the pending list.

2.7 Stage-to-stage spread from the tap buffer
---------------------------------------------

Under 20 fixed-seed mismatch samples at tt the first lines gave a random
spacing error of 11 percent of a stage (start) and 7.7 percent (stop),
and a worst tap spacing of 6 to 39 percent. A study that silenced the
mismatch of one device group at a time (the kit's mismatch term divides
by the instance's mult, which only this study set) showed that the
starving device was not the cause: four times its area left the spread
at 11.6 percent. The cause was the first inverter of each tap buffer, a
0.42/0.42 um pair reading the slow starved node. The kit multiplies VT
mismatch by factors in 1/W, 1/L and 1/(WL), so a 0.42/0.15 device has a
VT sigma near 55 mV against 2 mV for the 6.6/0.5 starver, and a weak
inverter turns its current mismatch into delay. Each tap is now buffered
from the stage's fast node a(k+1), whose edge is sharp, through an
inverter whose NMOS (3 um) sets the tap edge and whose PMOS serves only
the reset. The dummy stage now carries a fast inverter and a tap input,
so the last stage sees the same load as the others. The random spacing
error was then 0.7 to 1.4 percent at every corner on the schematic grid.
In the CI run of commit fe5f2a5, on the extracted grid, no sample's
worst spacing exceeds 4.3 percent (lines bench, 20 samples at each
corner).

2.8 Ratio drift from unlike loads
---------------------------------

The ratio drift of note 2.6 came from the two lines having different
stages. Both lines now use the same stage, and the start stage gets 4/3
of its delay from added load on both of its nodes. With gate load alone
(load inverters) the ratio still moved from -0.7 percent at ss_cold to
+2.1 percent at ff_hot, because the starved node is mostly drain
junction and the added gate capacitance grows at ff and shrinks at ss
relative to it. The added load is now a scaled copy of each node's own
load, gates (XC) and drains (XD): 0.3 of the starved node's and 0.5 of
the fast node's. t1/t2 then lies within 0.6 percent of 4/3 at all three
corners and at both temperature ends at tt.

2.9 Step at ss_cold set by the fixed delay
------------------------------------------

About two thirds of a 60 ps stage is fixed delay (the fast inverter and
its load), which grows by about 1.43 times at ss_cold, while the starved
part grows by about 1.2 times. With the first balance of the new stage
the step was 28.3 ps at ss_cold against 20.0 ps at tt, outside 28 ps.
Three changes brought it back. A fast inverter of 6/3 um trips near
VDD/2 and gave 1.34 times against 1.42 for a PMOS-skewed 6/1.5 um one.
A threshold-referenced VGS/R current was tried and rejected, because the
low-Vt VGS hardly moves over the corners (0.599, 0.602 and 0.596 V) and
the res_high_po corners (+13.8 and -14.8 percent) then set the current.
The VBN diode is kept narrow and short: the kit applies its narrow-width
factor to the corner VT shift as well as to mismatch, so a 0.42/0.15 um
diode rises more at ss than the wide starvers and raises their current
there. A 1.75/0.5 um diode gave 1.43 times and four separate 0.42/0.15 um
diodes give 1.33 times, with half the mismatch of one. The step is now
20.0, 26.7 and 16.5 ps at tt, ss_cold and ff_hot (lines bench, trim code 8), 1.3 ps
inside the 28 ps limit at ss_cold, short of the 1.5 ps goal. The trim
now acts on the starved third of each stage only, so it moves the step
at tt from 21.4 ps (code 0) to 19.6 ps (code 15), and the code nearest
20 ps became 10.

2.10 Drawn lines slower than their schematic
--------------------------------------------

The first extraction of the drawn lines, with the schematic's sizes,
gave t1 = 115.2 ps and t2 = 79.1 ps at tt (lines bench, code 10) against
80.1 and 60.3 ps on the schematic, so t1/t2 was 9.3 percent off 4/3 and
the step 36 ps. Each fast node carries 4.9 fF of wire in the stop line
and 8.5 fF in the start line, each starved node 2.2 and 4.6 fF, and rst
about 15 fF. The hop from each fast node to the next stage is 13.4 um in
both lines, and the metal3 feeds of the start line's load strip add the
difference. A wider starver alone bought little (W = 9.6 um gave 72.7
ps), because the switch in series with it and the fast inverter carry
most of the delay. The fix was a switch of 3 um, a fast inverter with a
10.5 um pull-up, and starvers of 12 um, which give t2 = 58.8 ps at code
10 and leave the start line's added loads at their schematic sizes for
t1/t2 within 0.4 percent. Starvers of 14 um were slower again, because
their fifth finger widened every stage and lengthened the hops.

2.11 Slow reset of the drawn lines
----------------------------------

With the drawn lines the last tap fell 1.31 ns after START at ss, 1.62
V, 85 C, and at -20 C it had not fallen 1.4 ns after START, because the
reset ripples through every stage and the first tap's reset edge alone
took 0.65 ns. A 1.5 um fast-inverter pull-down, tried first to cut the
load on the starved node, made it slower still. The reset pull-ups are
now 3 um, the tap buffers' reset devices twice their former width, and
the launch buffer's 4 um pull-up and the 6 um rst driver give a faster
reset edge. The last tap now falls 0.76 ns after START at tt and 1.13
ns at ss_cold.

2.12 Planted starver that did not fit the stop pitch
----------------------------------------------------

The stage columns were sized from the widest device of both lines, so
the planted fault's 24 um starver widened the stop line's stages as well,
and the script stopped with the stop stage 0.4 um wider than the 14.95
um column pitch. The starvers' column is now sized from the line being
drawn. The starvers are equal in both lines, so the nominal arrangement
is unchanged, and the start line has room on its left for a wider one.

2.13 Layout faults of the first drawn lines
-------------------------------------------

The first drawn lines met four layout faults. A 0.576 um device gave a
finger that was not a multiple of 10 nm, whose contacts fell off the
grid and split a starved node in LVS, so every finger is now a multiple
of 10 nm. The gate ties of the load strip's pairs came within 0.01 um of
a finger, and now sit under a poly fill of the contact's height. The
via1 pads of the start line's supply straps were too close, and each
crossing now has one via1 rectangle. With a doubled pull-up or tap
input, metal1 and metal2 came too close near the output pin, which now
uses narrow via pads.

2.14 Reset at once
------------------

The reset of note 2.11 still rippled, because a starved node rises
fully only once its own switch is off, that is once the stage before it
has reset, and every reset pull-up fought its starver until then. The
last tap fell 1.14 ns after its input at ss_cold, which left 142 ps
before the next START and only 372 ps before the next ARM rise at tt
once START and STOP fall as late as 4.0 ns (transfer bench at tt with
the former lines). Every fast node now has a reset pull-down XK, driven
by clr from an inverter of its own on IN, so that every switch turns off
together and every XR lifts its node unopposed. No device is in series
with a measured edge, and clr is off 28 ps (tt) and 57 ps (ss_cold)
before a1 starts to rise. The last tap is low 527 ps after the input
falls at ss_cold, every starved node high within 504 ps and every fast
node low within 384 ps (lines bench, extracted). Several faults were
met on the way:

- An XK weaker than about half of XFP stalled the fast node mid-rail
  with the switch still on, and the reset took 0.7 to 1.4 ns. XK is
  4 um against an 8 um XFP, with 2 um reset pull-ups.
- clr taken from rst turned XK off 145 ps late, into stage 0's launch
  edge. clr has its own 4/4 um inverter on IN.
- A 3 um rst pull-up left XR partly on at the first stages' edges, and
  P1 - P0 was 2.4 percent long at ff_hot. It is 6 um again.
- A fast inverter narrower than 8 um (5 to 7 um) saved up to 20 percent
  of the start line's energy, but t2 then grew 1.42 to 1.455 times from
  tt to ss_cold against 1.365, which put the trimmed step at ss_cold at
  27.9 to 28.5 ps. XFP is 8 um and XFN 1.5 um, and t2 grows 1.405
  times.
- The layout script divided an integer width by its finger count as an
  integer, so a 5 um XFP was drawn as two 2 um fingers and failed LVS,
  and a reused variable ended the supply straps above the last row, so
  its VSS joined only through the substrate. Both are mended.

The lines' energy changed little: 7.36 pJ a conversion before and 7.24
pJ after at tt (start line 4.68 to 4.32 pJ, stop line 2.69 to 2.92 pJ,
a scratch copy of the lines bench with each line on its own supply),
because the tap buffers take a fixed 0.89 pJ for the arbiters' loads,
XK fights XFP while n is still low, and clr (60 to 75 fF) switches every
conversion. Dropping rst and XR for a 1 to 1.5 um XP, or a longer
starver at a lower current, were not tried. The start loads were set
again for 4/3, and the trim bench finds code 9 (19.61 ps at tt).

3 Arbiter grid
==============

3.1 Offset that followed the held decision
------------------------------------------

The first arbiter had a NAND set-reset latch directly on its decision
nodes. The latch loaded them by its held state, so the offset moved with
Q (+1.26 ps from Q = 0) and a conversion after the opposite decision was
decided wrongly with STOP leading by about 2 ps. Each decision node now
drives an inverter and a NOR latch sits behind them. The offset is then
-0.35 ps at tt from either held state.

3.2 Tap skew when every arbiter fires
-------------------------------------

When both lines fire and all 24 arbiters decide, the kickback moves the
tap difference by about 0.4 ps. The grid bench takes the skew of its two
test conversions from its last bisection run, not from a first run with
the arbiters idle.

3.3 Drawn grid slower and offset after extraction
-------------------------------------------------

The first drawn grid passed DRC and LVS, but its 22 um wide cell routed
the decision nodes through shared channel tracks, which put 9.0 fF (outs)
and 9.2 fF (outp) of wire on nodes of about 5 fF of device capacitance,
and 10.4 fF on qp against 7.3 fF on qs. On the extracted grid a decision
2 ps from threshold took 1.25 ns at tt against 0.34 ns on the schematic,
and the threshold moved with position in the array and with the held Q
by up to 3 ps, so the grid bench decided the -2 ps case wrongly at every
corner. Skewing the decision inverters to trip late removed the latch's
kick but slowed a 2 ps decision to 1.5 ns at tt, and was dropped. The
core devices (input pair, cross-coupled pairs, tail) are now twice as
wide, which halves the weight of a given coupling mismatch.

The cell is now drawn as two mirror halves about a vertical axis, 14.95
by 11.36 um. Each half holds its input and cross-coupled NMOS in one
diffusion under the cross-coupled PMOS on the same gate line. Each
decision node runs up one metal1 column, and the cross-coupling straps
are local interconnect of equal length. The stop tap comes down the axis
on metal3, the start tap runs along the row on metal4, and the latch
outputs cross the core on metal4. The decision nodes carry 2.4 fF of
wire each, equal within 0.02 fF. With the first latch and output buffer
a 2 ps decision took 494, 868 and 351 ps at tt, ss_cold and ff_hot on
the extracted grid (commit 10fc81e), every arbiter decided right at +-2
ps, and the offset was under 0.4 ps (grid configuration). Layout traps
met on the way: a poly notch of 0.01 um beside a contact pad on a
narrower bar (poly.2), poly contacts 0.235 um from P diffusion (licon.9
with psdm.5a), metal1 pads of contacts on 0.26 um bars too near the rails
(met1.2), and a metal3 via pad near the grid's ARM column that only the
grid-level check sees (met3.2).

3.4 ARM buffer for the drawn grid
---------------------------------

The extracted ARM net of the first drawn grid carried about 0.25 pF of
wire, and with the wider tails the first ARM buffer (12/6 um) rose 0.37
ns after CLK at ss_cold. The buffer is now a 6/3 um stage into a 36/18
um stage, and ARM follows CLK by 0.17 ns at ss_cold on the extracted
grid (grid bench).

3.5 Decision margin on the extracted grid
-----------------------------------------

On the extracted grid at ss_cold, with START late in its window and the
interval 0.1 LSB from a threshold, the last Q settled 18 ps after CLK
fell at its 2.4 ns minimum high time (transfer, commit 10fc81e). Every
code was still right, because ARM falls about 0.17 ns after CLK. The
schematic grid had given 215 ps. In these conversions the later edge is
a start tap of row 4 or 5, up to 0.82 ns after START. A one-off probe
deck at ss_cold (outside CI) timed one decision 9 ps from threshold in
row 4. The decision node fell 61 ps after the later tap, the inverter
output rose 82 ps later and qp fell 91 ps after that, but Q took another
387 ps to reach 90 percent. The 0.84/0.42 um output buffer drives about
10 fF of column line and the 5 fF encoder input, and qp itself fell
slowly through the 0.42 um latch NMOS.

The latch is now 1.68 um (stacked PMOS) over 1.0 um (NMOS), the decision
inverters 1.26/0.63 um and the output buffer 2.8/1.4 um, the tallest
PMOS that the cell's pull-up row holds. The same probe settles Q 242 ps
earlier. A first step with a 2.5/1.25 um buffer, a 1.68/0.84 um latch
and the old inverters gave 150.8 ps at ss_cold (transfer), and the
wider inverters and latch NMOS added about 40 ps. The cell's outline is
unchanged, because each device is placed at its own width (design note
3.6). The extracted wire on qp and qs is now 3.0 and 2.6
fF, and the top row's Q lines carry 10.4 to 10.9 fF. The margin is
given in the README, and the power at tt rose by 0.09 mW.

3.6 Devices from the kit's generators
-------------------------------------

The compact cell of design note 3.3 first painted its devices as shapes,
because the generators were taken to give each device as a closed cell
that could not share a diffusion. Each device is now a cell drawn by the
kit's generator (sky130::sky130_fd_pr__nfet_01v8_draw and its PMOS twin),
one cell for each type and size, without guard ring, vias or poly
contacts, and placed by its gate centre. The generator sets the contacts
0.22 um from the gate centre. Its gate_to_diffcont parameter moves them
to 0.25 um, the cell's contact pitch, so that devices in series or in
parallel overlap on one contact column and share one diffusion. An XOR
of the two grids' GDS in KLayout, before the resizing of design note
3.5, differed only by a contact on the inner node of each stacked PMOS
pair, which the generator always draws.

Three faults were met on the way. The generator draws at the origin of
the cell being edited and ignores the box, so the first script stacked
every device at the arbiter's origin. A cell name holding a dot was
taken by Tcl's load command as a shared library. After getcell, the
command cellname list self named the placed device's cell, so later
shapes went into a device cell. The script now names cells without dots
and keeps the cell being drawn in a variable of its own.

The first widening of the output buffer failed LVS, because the script
kept its own table of device sizes and drew the buffer at the latch
rows' widths. The script now reads each device's type, W and L from
spice/tdc_arbiter.spice, the schematic that LVS compares against, and
stops with an error when a device it draws is missing there.

3.7 Falling decision late in the window
---------------------------------------

The core bench (signoff/tdc_core.toml) converts twice with START at the
late end of its window, 0.1 LSB above and then below T15, so that Q52
first rises and then falls. On the first extracted core Q52 fell 123 ps
after CLK fell at ss_cold, where the transfer bench had never asked the
latch to fall at that threshold. A Q that falls goes through two gates
of the set-reset latch, and the second is a stack of two 1.68 um PMOS.
The stack is now 2.8 um, and the launch pull-down of both lines 3 um
instead of 1 um, which brings S5 89 ps earlier at ss_cold. Q52 then
settles 121 ps (rising) and 14 ps (falling) before CLK falls, still
short of the 150 ps budget. Tap output inverters 1.5 times wider and
latch pull-downs twice as wide were tried and not kept (146 and 161 ps
rising, 10 and 6 ps falling). S5 arrives 0.84 ns after START at
ss_cold and a decision 2 ps from its threshold takes 0.45 to 0.55 ns,
so 150 ps on both edges would need START's window to end near 0.85 ns
instead of 1.0 ns. That is a change of the conversion timing and is
left to the plan's review. The row stays open with its attempts.

3.8 Assembly faults of the drawn core
-------------------------------------

The first assembled core met four faults. Magic's rule nwell.2a failed
in tdc_arm on a notch between the generator's well and the block's,
so the block's well now starts 0.6 um below the PMOS. The start line's
VDD strap and the grid's VSS strap, both flush with their block's edge,
were shorted, and now have a 0.3 um gap. Via squares drawn smaller than
the via's minimum were written with no cut, which left VDD open; only
LVS on VDD showed it, because VSS also joins through the substrate, and
the core now uses the single-cut procedures of layout/draw.tcl. The
blocks' generator cells share names, so reading one block's GDS after
another overwrote cells, and each block's cells are now renamed as it
is read.

3.9 ARM held past the fall of CLK
---------------------------------

ARM now stays high for a hold time after CLK falls, so that a late
decision lands before the arbiters precharge. The buffer is a NOR of
CLK and a copy delayed by two small inverters, followed by the former
36/18 um output stage, so ARM still rises through one gate and the
output stage. The first NOR had a 3 um PMOS stack and held ARM 1073 ps
after CLK at ss_cold on the extraction, past the 1 ns that leaves the
arbiters 1.6 ns of precharge, so the stack is 6 um and the hold 780 ps
(501 ps at tt, 375 ps at ff_hot). The delay inverters' nodes carry as
much wire as gate, and the schematic alone gives 541 ps at ss_cold, so
the hold is sized on the extraction. The output stage was redrawn as 10
fingers of 1.8/3.6 um to leave room for the logic within the gap
between the P1 and P2 tap bridges, and the script's finger procedure,
which divided an integer width as an integer (18 um in 12 fingers gave
1 um), now divides as real.

4 Benches
=========

4.1 Icarus runs once per ngspice process
----------------------------------------

The transfer deck read CODE through d_cosim with Icarus. Only the first
analysis got the logic, and every later one printed "This VVP simulation
has already run and can not be reused" with port counts of zero, so every
code read 0. The transfer and codes decks run many analyses, so the
control logic now goes through d_cosim's Verilator route, built by
``ngspice vlnggen``. The control logic's own testbench and reset test stay
in Icarus.

4.2 vlnggen and a 17 to 32 bit port
-----------------------------------

vlnggen reads each port's width from the ``VL_IN8``, ``VL_IN16`` or
``VL_IN64`` macro of the Verilated header. A port of 17 to 32 bits is
declared as plain ``VL_IN``, its width came out empty and ngspice crashed
at the first analysis. The cosimulation wrapper's input is therefore 33
bits wide with six spare bits tied low, and the Makefile checks the width
that vlnggen read.

4.3 Control vectors lost between analyses
-----------------------------------------

In ngspice a vector made with ``let`` while a transient plot is current
belongs to that plot and is gone once the next analysis runs. The threshold
search lost its loop state after its first conversion. Every vector that
outlives a run is now made in the const plot at the top of its control
block. Note also that ``vector(n)`` holds 0 to n - 1, not zeros, which
started the first back-to-back source at 1 V, and that ``compose``
folds the values "1 -1" into one expression, which shortened the vector
of approach sides. The sources are now built from zeroed vectors and the
side is taken from the period's parity.

4.4 Time step and run time
--------------------------

``tran 1p`` ran about three times slower than ``tran 5p`` or ``tran 10p``
on a 360-transistor chain for a delay difference of 0.5 ps in 535 ps,
because ngspice caps its internal step at the print step. The benches use
5 ps, and the error control still places points on every edge.

4.5 Latches that start at mid-supply
------------------------------------

Every conversion of the threshold search and the codes bench starts from
an operating point in precharge. The symmetric NOR latches came out of it
near VDD/2, so the bridge into the control logic never saw a clean edge
on those bits and CODE read 1 for an interval of 69 ps whose Q bits gave
3. The bench now sets every latch to Q = 0 with an initial condition
before each conversion.

4.6 Inner nodes of the drawn grid
---------------------------------

The benches set the latches with ``.ic`` and measure the reset margin on
the decision nodes. signoff names the extracted grid's inner nets
``xa00_qs`` for the schematic's ``xa00.qs``, and rewrites a deck's probe
only where its path starts at the grid's own instance, so a path through
tdc_core would have named no node. tdc_core is now two instances,
tdc_front (bias, lines, ARM buffer and their wire estimates) and
tdc_grid, and the conversion benches place both at their top level. The
lines and trim benches keep tdc_core, since they probe only its taps.

4.7 Offset search that ran out of range
---------------------------------------

The grid bench bisected the arbiter offset within +-3 ps and read each
trial 0.7 ns after the taps. On the extracted grid the offset at ss_cold
lay outside that window and the decisions took longer than 0.7 ns, so
the search ran to its edge and then placed the +-2 ps test conversions
at the wrong skew. The search now spans +-12 ps in seven halvings, reads
each trial just before ARM falls, and a decision that goes the wrong way
sets decide_ps past its limit instead of leaving it at zero.

4.8 Time step of the threshold search
-------------------------------------

One threshold (k = 8) was bisected at tt with the bench's ``tran 5p``
and again with ``tran 1p`` and ``reltol = 1e-4``, each followed by five
further halvings to 0.03 ps. The two agree within 0.06 ps (158.88 and
158.94 ps), so the 5 ps step is fine enough for a 1 ps bisection. The
fine run took 178 s against 59 s.

4.9 Transient stopped on its last breakpoint
--------------------------------------------

After the arbiter and ARM buffer changes, one search conversion of the
transfer bench at tt aborted with "Timestep too small" at 1.597 ns, the
run's end, and the whole run gave no figure. Each search conversion
ended its transient exactly at the last point of the START and STOP
sources, and ngspice can fail on a breakpoint at the stop time. The last
source point of the transfer, codes and prediction conversions now lies
1 ns beyond the run's end.

4.10 Arbiter offsets that move with the row
-------------------------------------------

The model bench reads each position's offset from a sweep in which every
arbiter sees the same tap skew. Its first sweep held skews of -1, 0 and
+1 ps between two far ones, and at ss_cold rows 1 to 5 had already
flipped at the lowest of them, so a second pass of eight runs followed
and the bench took 9.8 minutes at ss_cold. The arbiters' kickback on
the tap drivers moves each run's skew by about +0.5 ps from its target,
and the extracted grid puts the offset of rows 1 to 5 near -1 ps there
against -0.1 ps for row 0. The first pass now starts at -2 ps, and the
wider pass runs only for a position whose flip it does not bracket.

4.11 Icarus and the timed model
-------------------------------

Icarus 13 has no unpacked array parameters, so the model reads its
parameters from a file at time zero. A ``case`` on a string variable
compared the widths of the two strings and matched nothing, so the
first model loaded no value and every Q read unknown. The loader now
compares with ``if``. ``$isunknown`` on a concatenation called a known
code unknown, and the model testbench tests the reduction XOR instead.
The trim code's initial value is given at its declaration, so that a
testbench that loads the file at time zero cannot race the model's own
initial block. The loader first scanned every line as a name, an index
and a value, so ``arm_rise 168.639`` gave 0.639 ps with an index of 168.
The thresholds did not move, because START comes 0.3 ns after CLK, but
the model's ARM rose almost with CLK. An index check added later caught
it, and the ARM delays and the trim code are now read as single values.

4.12 Bracket moves counted over all thresholds
----------------------------------------------

The model bench's bisection allowed eight moves of a bracket, and
counted them over all 15 thresholds instead of each one. At ss_cold the
model lies about 2 ps below the transistors at eight thresholds, so the
ninth move stopped the run at k = 10. The limit now holds for each
threshold, and the total is only reported.

4.13 Comparison read as redirection
-----------------------------------

In an ngspice control block, ``let x = a > b`` writes the value of a to a
file named b instead of comparing. The core bench compares only inside
``if``. The ``vector(n)`` trap of note 4.3 was met there again.

4.14 Flow out of order under a parallel sign-off
-------------------------------------------------

The first full run with the configurations side by side failed the flow
bench: the OpenROAD flow's make found no rule for its own floorplan and
route constraint files. ``make signoff`` ran the configurations under
``make -j``, whose job server reached the flow's make through MAKEFLAGS,
so the flow ran its steps in parallel and out of order. Each sign-off
run now starts with MAKEFLAGS, MFLAGS and MAKELEVEL removed.

4.15 Memory of the extracted core's runs
----------------------------------------

A run on the extracted blocks or the extracted core holds about 0.9 GB
in ngspice. The model records started beside the seven release runs
filled the 24 GB of the machine, and the kernel ended ten ngspice runs,
so both were stopped and the release runs repeated alone, four
configurations at a time. ``make signoff`` runs four configurations at
a time for the same reason, and the records must not run beside it.

4.16 CPU time of the sign-off run
---------------------------------

The clean-clone run of commit bd9e6f8 took 207 CPU-minutes, and the
change to the held ARM and the fast reset must fit in 150. Each ngspice
run spends about 7 s reading the kit's binned models for the 1100
devices of the extracted core, and a simulated ns of the whole
extracted core costs 6.3 s at tt with the settings below and 7.3 s
without bypass (two conversions of the assembled core back to back,
outside CI). The
simulator's step was tried first. A 10 to 20 ps internal step with
trtol = 1 moved t1 and t2 by 0.2 to 0.3 ps on the lines bench at
ss_cold, and with reltol = 5e-4 at 10 ps it still moved t2 by 0.17 ps
at tt on the new lines, so every bench keeps its 5 ps step. Device
bypass took 13 percent off a lines run but moved t1 from 78.555 to
78.666 ps at tt (78.485 ps with a 1 ps step), and with reltol = 2e-4 it
stays within 0.03 ps of the plain 5 ps run at every corner (t1 and t2
at tt 78.583 and 59.072 ps against 78.555 and 59.061 ps) and takes 8
percent off. The benches were then shortened where they simulated
nothing that a row reads: the lines bench ends 0.85 ns after both
inputs fall (2.1 ns instead of 3.0 ns), a code centre runs 0.5 ns after
its last tap instead of 0.7 ns, with its code checked over the last
0.1 ns (the codes of two samples at ss_cold were the same as with
0.7 ns, and no centre was run again), the model's tap run ends 0.8 ns
after both inputs fall, and the grid bench runs once, in tdc_grid's
configuration, which now holds both of its rows. The whole run took
245.9 CPU-minutes and 34.6 minutes on 8 cores (clean clone of commit
ed7921c, 250.2 and 35.6 for commit e36574b and 234.2 and 32.7 for
commit 9990ad0), against 207 and 28.7 before, so neither the 150 CPU-minute
target nor the 30-minute aim is met. The codes and transfer benches
took 95 and 63 CPU-minutes. They read the code through d_cosim, and
XSPICE sets trtol to 1 in their decks, so the tighter reltol costs them
time points: two codes samples at ss_cold took 576 CPU-s plain, 480
with bypass alone and 542 with bypass and reltol = 2e-4, run side by
side. The held ARM and the fast reset add devices to every run, and
the core bench reads Q52 1.6 ns later than before. The length of a
conversion, and not the simulator, is what is left: the 20 codes
samples and the 18 back-to-back conversions of transfer at three
corners are set by their rows.

4.17 Planted starver past the model's DNL row
---------------------------------------------

With the stages of note 2.14 the planted starver of start stage 2 moves
the model's DNL to 0.46 LSB at ss_cold (-0.36 to +0.25 LSB at tt),
against 0.52 LSB before, and the row at 0.5 LSB no longer caught it.
The DNL of a ratio or spacing error is set by how much of a stage the
starver carries, and the narrower fast inverter leaves it a smaller
share. The row model_dnl now holds the design's DNL budget of 0.25 LSB
at every corner, which the circuit meets with -0.06 to +0.06 LSB, and
the planted starver fails it.

4.18 Q52 read while ARM was still high
--------------------------------------

The core bench read Q52 for its T15 bisection 0.3 ns after CLK fell.
With ARM held past CLK, ARM was still high there at ss_cold (it falls
about 0.78 ns after CLK), so a slow decision could still change after
the read. The first run with the read at 3.05 ns stopped on the check
that the bench now makes, ARM still high when Q52 is read. Q52 is read
at the late end of START's fall window (4.0 ns after the clock edge),
and the check stays.

5 Crossed corners
=================

The lines, bias and grid benches were run once outside CI at the
crossings of the specification's supply and temperature ranges and with
the passives crossed against the transistors, with the trim held at code
10. The lines and bias ran on their schematics and the grid bench on the
extracted grid, each with ``signoff sim`` (the two passive crossings
through a configuration with those corners, kept out of the project).
The lines and bias rows come from the circuits of commit 10fc81e and
were not run again after the latch and output buffer of the arbiter
were widened (design note 3.5), which left its input devices and the
lines as they were. The grid rows come from the grid of commit fe5f2a5,
at the locked corners from its CI run. The figures are given in the
following table, against the three locked corners.

.. list-table::
   :header-rows: 1
   :widths: 22 9 9 9 9 9 9 9 9 9

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - ss 1.98 V -20 C
     - ss 1.62 V 85 C
     - ff 1.62 V 85 C
     - ff 1.98 V -20 C
     - ss, low R and C
     - ff, high R and C
   * - t1 (ps)
     - 80.2
     - 108
     - 65.4
     - 74.7
     - 112
     - 85.2
     - 59.6
     - 105
     - 70.6
   * - t2 (ps)
     - 60.4
     - 81.7
     - 49.1
     - 56.4
     - 84.1
     - 64.0
     - 44.7
     - 79.5
     - 52.5
   * - t1/t2 error (percent)
     - -0.42
     - -0.60
     - -0.14
     - -0.67
     - -0.51
     - -0.21
     - -0.06
     - -0.62
     - +0.81
   * - Step t1 - t2 (ps)
     - 19.8
     - 26.6
     - 16.3
     - 18.3
     - 27.5
     - 21.2
     - 14.9
     - 25.8
     - 18.1
   * - Worst tap spacing (percent)
     - 1.09
     - 0.83
     - 1.47
     - 1.05
     - 1.03
     - 1.25
     - 1.49
     - 0.83
     - 1.55
   * - Last tap back at rest after IN falls (ps)
     - 732
     - 1108
     - 568
     - 741
     - 992
     - 740
     - 594
     - 1112
     - 553
   * - Replica current (uA)
     - 517
     - 527
     - 509
     - 735
     - 474
     - 359
     - 577
     - 654
     - 391
   * - Smallest trim step (percent)
     - 2.71
     - 2.27
     - 3.01
     - 2.45
     - 2.33
     - 2.89
     - 2.98
     - 2.31
     - 2.92
   * - Grid decision, 2 ps apart (ps)
     - 381
     - 666
     - 284
     - 372
     - 597
     - 402
     - 266
     - 654
     - 291
   * - Both decisions held
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1

Every crossing holds the step within 13 to 28 ps, t1/t2 within 1.5
percent, the tap spacing within 5 percent and the grid's decision within
1000 ps. The step at ss, 1.62 V, 85 C (27.5 ps) lies only 0.5 ps inside
its limit, and both supply and both temperature ends are now own rows
of the lines bench at every corner (line_step_supply and
line_step_temperature), which cover the first four crossings. The
replica current at ss, 1.98 V, -20 C (735 uA) lies above the 350 to 700 uA
window of the own row bias_current, which was set at the three locked
corners. The bias follows the supply there as its (VDD - VGS)/R
reference does, and the step (18.3 ps) is well inside its limits, so the
window and not the bias is what misses. It is listed in the pending list
and not widened.

Three changes of the bias were tried on the bias bench at ss, 1.98 V,
-20 C, each figure scaled to the 517 uA that the design gives at tt. A
PMOS mirror at L = 1 um in place of 0.5 um gave 736 uA, so the mirror's
channel-length modulation is not the cause. A reference diode four times
wider gave 809 uA. VBN diodes at L = 0.5 um, matched to the starving
devices, gave 645 uA with 574 uA at tt, so they meet the window. They
remove the rise of the ss current that the narrow diodes give (design
note 2.9), and the lines bench at code 10 then gives 27.20 ps at ss_cold
and 27.57 ps at ss, 85 C, against 26.55 and 27.45 ps for the design.
Trimmed to 20 ps at tt, that is about 28.2 ps at ss, 85 C (an estimate
from the trim step), past the step's 28 ps limit. Most of the rise
comes from the (VDD - VGS)/R reference. With VGS at 0.49 and 0.50 V
(bias bench) it gives 31 percent of the 39 percent between 1.62 and
1.98 V at ss, -20 C. The reference tracks
the supply by design, because the starved delay goes as VDD over the
current, so the window stays missed at this crossing.

6 Control logic
===============

6.1 Encoder delay at the slow corner
------------------------------------

The first routed tdc_ctrl missed B_enc by 0.93 ns at the slow corner (ss,
100 C, 1.60 V) with the 5 percent derate. Synthesis had mapped the OR of
the one-hot code into an or4, whose four PMOS in series took 1.1 to 1.45
ns alone, and the port buffers that the flow inserts added about 0.5 ns.
Resizing did not recover either. Gates with three PMOS or four NMOS in
series and two-stage gates are now left out of synthesis, the ports are
not buffered, and the core is placed at 20 percent utilisation. The slack
on the B_enc path is +0.09 ns at the slow corner.

