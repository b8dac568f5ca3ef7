* ------------------------------------------------------------------
* tdc_line_stop.spice  Stop delay line, four stages between two dummies
* ------------------------------------------------------------------

.subckt tdc_line_stop VDD VSS IN VBN P0 P1 P2 P3

* ------------------------------------------------------------------
* Launch buffer
* ------------------------------------------------------------------

XLP1    l1    IN    VDD  VDD  sky130_fd_pr__pfet_01v8       W=4     L=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58    $ drives a0 and rst
XLN1    l1    IN    VSS  VSS  sky130_fd_pr__nfet_01v8       W=3     L=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58    $ launch edge, S5 is due before ARM falls
XLP2    a0    l1    VDD  VDD  sky130_fd_pr__pfet_01v8       W=6     L=0.15  ad=1.74   as=1.74   pd=12.58  ps=12.58   $ same edge as a fast inverter
XLN2    a0    l1    VSS  VSS  sky130_fd_pr__nfet_01v8       W=3     L=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58

* ------------------------------------------------------------------
* Reset drivers
* ------------------------------------------------------------------

* When IN falls, clr rises and every reset pull-down XK takes its fast
* node low at once. Every switch XN then turns off together and every
* reset pull-up XR lifts its starved node unopposed, so the line is back
* at rest in a fixed time, whatever its length. clr has its own inverter
* from IN, so that it is off one gate after IN rises, before the launch
* edge reaches stage 0.
XRP     rst   l1    VDD  VDD  sky130_fd_pr__pfet_01v8       W=6     L=0.15  ad=1.74   as=1.74   pd=12.58  ps=12.58   $ rst is high before a0 rises, so stage 0 sees no fight
XRN     rst   l1    VSS  VSS  sky130_fd_pr__nfet_01v8       W=3     L=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58
XKP     clr   IN    VDD  VDD  sky130_fd_pr__pfet_01v8       W=4     L=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58    $ sets the reset, every XK gate and 25 fF of wire
XKN     clr   IN    VSS  VSS  sky130_fd_pr__nfet_01v8       W=4     L=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58    $ clr is off before stage 0 fires

* ------------------------------------------------------------------
* Stages
* ------------------------------------------------------------------

* Every tap is buffered from the fast node a(k+1), not from the slow
* starved node. A small inverter on the slow node turned its own
* threshold mismatch into 5 to 10 percent of a stage.

* Same stage as the start line, without the added loads.

* The front dummy gives stage 0 a neighbour like every other stage. Its
* input is held at VSS, so its switch stays off, its starved node stays
* high and it draws no current at rest.

* stage D, front dummy
XPD     nd    VSS   VDD  VDD  sky130_fd_pr__pfet_01v8       W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XRD     nd    rst   VDD  VDD  sky130_fd_pr__pfet_01v8       W=2     L=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XND     nd    VSS   xd   VSS  sky130_fd_pr__nfet_01v8_lvt   W=3     L=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58
XBD     xd    VBN   VSS  VSS  sky130_fd_pr__nfet_01v8       W=12    L=0.5   ad=3.48   as=3.48   pd=24.58  ps=24.58
XFPD    ad    nd    VDD  VDD  sky130_fd_pr__pfet_01v8       W=8     L=0.15  ad=2.32   as=2.32   pd=16.58  ps=16.58
XFND    ad    nd    VSS  VSS  sky130_fd_pr__nfet_01v8       W=1.5   L=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58
XKD     ad    clr   VSS  VSS  sky130_fd_pr__nfet_01v8       W=4     L=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58
XTPD_0  td    ad    VDD  VDD  sky130_fd_pr__pfet_01v8       W=2     L=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XTND_0  td    ad    VSS  VSS  sky130_fd_pr__nfet_01v8       W=3     L=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58

* stage 0
XP0     n0    a0    VDD  VDD  sky130_fd_pr__pfet_01v8       W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ minimum, XR does the reset
XR0     n0    rst   VDD  VDD  sky130_fd_pr__pfet_01v8       W=2     L=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58    $ lifts n once XK has turned the switch off
XN0     n0    a0    x0   VSS  sky130_fd_pr__nfet_01v8_lvt   W=3     L=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58    $ low-Vt switch above the starver
XB0     x0    VBN   VSS  VSS  sky130_fd_pr__nfet_01v8       W=12    L=0.5   ad=3.48   as=3.48   pd=24.58  ps=24.58   $ sets the stage current, large for matching
XFP0    a1    n0    VDD  VDD  sky130_fd_pr__pfet_01v8       W=8     L=0.15  ad=2.32   as=2.32   pd=16.58  ps=16.58   $ narrower pull-up lost the step at ss_cold
XFN0    a1    n0    VSS  VSS  sky130_fd_pr__nfet_01v8       W=1.5   L=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58    $ small, XK pulls a low at reset
XK0     a1    clr   VSS  VSS  sky130_fd_pr__nfet_01v8       W=4     L=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58    $ outdrives XFP while n is still low
XTP0_0  t0    a1    VDD  VDD  sky130_fd_pr__pfet_01v8       W=2     L=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58    $ reset edge only
XTN0_0  t0    a1    VSS  VSS  sky130_fd_pr__nfet_01v8       W=3     L=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58    $ sets the tap edge, wide for matching
XTP0_1  P0    t0    VDD  VDD  sky130_fd_pr__pfet_01v8       W=9     L=0.15  ad=2.61   as=2.61   pd=18.58  ps=18.58   $ 6 arbiters plus wire
XTN0_1  P0    t0    VSS  VSS  sky130_fd_pr__nfet_01v8       W=4     L=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58    $ reset edge only

* stage 1
XP1     n1    a1    VDD  VDD  sky130_fd_pr__pfet_01v8       W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XR1     n1    rst   VDD  VDD  sky130_fd_pr__pfet_01v8       W=2     L=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XN1     n1    a1    x1   VSS  sky130_fd_pr__nfet_01v8_lvt   W=3     L=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58
XB1     x1    VBN   VSS  VSS  sky130_fd_pr__nfet_01v8       W=12    L=0.5   ad=3.48   as=3.48   pd=24.58  ps=24.58
XFP1    a2    n1    VDD  VDD  sky130_fd_pr__pfet_01v8       W=8     L=0.15  ad=2.32   as=2.32   pd=16.58  ps=16.58
XFN1    a2    n1    VSS  VSS  sky130_fd_pr__nfet_01v8       W=1.5   L=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58
XK1     a2    clr   VSS  VSS  sky130_fd_pr__nfet_01v8       W=4     L=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58
XTP1_0  t1    a2    VDD  VDD  sky130_fd_pr__pfet_01v8       W=2     L=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XTN1_0  t1    a2    VSS  VSS  sky130_fd_pr__nfet_01v8       W=3     L=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58
XTP1_1  P1    t1    VDD  VDD  sky130_fd_pr__pfet_01v8       W=9     L=0.15  ad=2.61   as=2.61   pd=18.58  ps=18.58
XTN1_1  P1    t1    VSS  VSS  sky130_fd_pr__nfet_01v8       W=4     L=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58

* stage 2
XP2     n2    a2    VDD  VDD  sky130_fd_pr__pfet_01v8       W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XR2     n2    rst   VDD  VDD  sky130_fd_pr__pfet_01v8       W=2     L=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XN2     n2    a2    x2   VSS  sky130_fd_pr__nfet_01v8_lvt   W=3     L=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58
XB2     x2    VBN   VSS  VSS  sky130_fd_pr__nfet_01v8       W=12    L=0.5   ad=3.48   as=3.48   pd=24.58  ps=24.58
XFP2    a3    n2    VDD  VDD  sky130_fd_pr__pfet_01v8       W=8     L=0.15  ad=2.32   as=2.32   pd=16.58  ps=16.58
XFN2    a3    n2    VSS  VSS  sky130_fd_pr__nfet_01v8       W=1.5   L=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58
XK2     a3    clr   VSS  VSS  sky130_fd_pr__nfet_01v8       W=4     L=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58
XTP2_0  t2    a3    VDD  VDD  sky130_fd_pr__pfet_01v8       W=2     L=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XTN2_0  t2    a3    VSS  VSS  sky130_fd_pr__nfet_01v8       W=3     L=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58
XTP2_1  P2    t2    VDD  VDD  sky130_fd_pr__pfet_01v8       W=9     L=0.15  ad=2.61   as=2.61   pd=18.58  ps=18.58
XTN2_1  P2    t2    VSS  VSS  sky130_fd_pr__nfet_01v8       W=4     L=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58

* stage 3
XP3     n3    a3    VDD  VDD  sky130_fd_pr__pfet_01v8       W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XR3     n3    rst   VDD  VDD  sky130_fd_pr__pfet_01v8       W=2     L=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XN3     n3    a3    x3   VSS  sky130_fd_pr__nfet_01v8_lvt   W=3     L=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58
XB3     x3    VBN   VSS  VSS  sky130_fd_pr__nfet_01v8       W=12    L=0.5   ad=3.48   as=3.48   pd=24.58  ps=24.58
XFP3    a4    n3    VDD  VDD  sky130_fd_pr__pfet_01v8       W=8     L=0.15  ad=2.32   as=2.32   pd=16.58  ps=16.58
XFN3    a4    n3    VSS  VSS  sky130_fd_pr__nfet_01v8       W=1.5   L=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58
XK3     a4    clr   VSS  VSS  sky130_fd_pr__nfet_01v8       W=4     L=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58
XTP3_0  t3    a4    VDD  VDD  sky130_fd_pr__pfet_01v8       W=2     L=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XTN3_0  t3    a4    VSS  VSS  sky130_fd_pr__nfet_01v8       W=3     L=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58
XTP3_1  P3    t3    VDD  VDD  sky130_fd_pr__pfet_01v8       W=9     L=0.15  ad=2.61   as=2.61   pd=18.58  ps=18.58
XTN3_1  P3    t3    VSS  VSS  sky130_fd_pr__nfet_01v8       W=4     L=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58

* stage 4, dummy
XP4     n4    a4    VDD  VDD  sky130_fd_pr__pfet_01v8       W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XR4     n4    rst   VDD  VDD  sky130_fd_pr__pfet_01v8       W=2     L=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XN4     n4    a4    x4   VSS  sky130_fd_pr__nfet_01v8_lvt   W=3     L=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58
XB4     x4    VBN   VSS  VSS  sky130_fd_pr__nfet_01v8       W=12    L=0.5   ad=3.48   as=3.48   pd=24.58  ps=24.58
XFP4    a5    n4    VDD  VDD  sky130_fd_pr__pfet_01v8       W=8     L=0.15  ad=2.32   as=2.32   pd=16.58  ps=16.58
XFN4    a5    n4    VSS  VSS  sky130_fd_pr__nfet_01v8       W=1.5   L=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58
XK4     a5    clr   VSS  VSS  sky130_fd_pr__nfet_01v8       W=4     L=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58
XTP4_0  t4    a5    VDD  VDD  sky130_fd_pr__pfet_01v8       W=2     L=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XTN4_0  t4    a5    VSS  VSS  sky130_fd_pr__nfet_01v8       W=3     L=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58

.ends tdc_line_stop
