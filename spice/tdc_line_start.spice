* ------------------------------------------------------------------
* tdc_line_start.spice  Start delay line, six stages and a dummy
* ------------------------------------------------------------------

.subckt tdc_line_start VDD VSS IN VBN S0 S1 S2 S3 S4 S5

* ------------------------------------------------------------------
* Launch buffer and reset driver
* ------------------------------------------------------------------

XLP1    l1    IN    VDD  VDD sky130_fd_pr__pfet_01v8      W=2     L=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58  $ drives both a0 and rst
XLN1    l1    IN    VSS  VSS sky130_fd_pr__nfet_01v8      W=1     L=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XLP2    a0    l1    VDD  VDD sky130_fd_pr__pfet_01v8      W=2     L=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58  $ drives stage 0 and matches a fast inverter edge
XLN2    a0    l1    VSS  VSS sky130_fd_pr__nfet_01v8      W=1     L=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58

* XR pull-ups reset every starved node at once when IN falls. The
* stage PMOS alone loses to the starver until the switch is off,
* which made the reset 1.3 ns at ss_cold.
XRP     rst   l1    VDD  VDD sky130_fd_pr__pfet_01v8      W=4     L=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58  $ rises before a0 so stage 0 sees no fight
XRN     rst   l1    VSS  VSS sky130_fd_pr__nfet_01v8      W=2     L=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58

* ------------------------------------------------------------------
* Stages
* ------------------------------------------------------------------

* The switch sits above the starver, so the node between them rests at
* VSS through the starver every period. With the starver on top that
* node rested near VBN - VT and refilled through a device near cutoff,
* which made the first conversion after rest 2 to 4 percent slower.

* stage 0
XP0     n0    a0    VDD  VDD sky130_fd_pr__pfet_01v8      W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42  $ minimum, XR0 does the reset
XR0     n0    rst   VDD  VDD sky130_fd_pr__pfet_01v8      W=1     L=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58  $ outdrives the starver current on reset
XB0     x0    VBN   VSS  VSS sky130_fd_pr__nfet_01v8      W=0.82  L=0.15  ad=0.2378 as=0.2378 pd=2.22  ps=2.22  $ sets t1 = 80 ps at code 8
XN0     n0    a0    x0   VSS sky130_fd_pr__nfet_01v8_lvt  W=1.5   L=0.15  ad=0.435 as=0.435 pd=3.58  ps=3.58  $ low-Vt switch keeps the stack fast
XFP0    a1    n0    VDD  VDD sky130_fd_pr__pfet_01v8      W=1     L=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58  $ weaker than the stop line's to match its floor
XFN0    a1    n0    VSS  VSS sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42  $ minimum, high threshold for the rising edge
XTP0_0  t0_0  n0    VDD  VDD sky130_fd_pr__pfet_01v8      W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42  $ light load on the starved node
XTN0_0  t0_0  n0    VSS  VSS sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XTP0_1  t0_1  t0_0  VDD  VDD sky130_fd_pr__pfet_01v8      W=0.84  L=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XTN0_1  t0_1  t0_0  VSS  VSS sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XTP0_2  S0    t0_1  VDD  VDD sky130_fd_pr__pfet_01v8      W=1.7   L=0.15  ad=0.493  as=0.493  pd=3.98   ps=3.98  $ 4 arbiters plus wire, sized for zero tap-0 offset
XTN0_2  S0    t0_1  VSS  VSS sky130_fd_pr__nfet_01v8      W=0.84  L=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26

* stage 1
XP1     n1    a1    VDD  VDD sky130_fd_pr__pfet_01v8      W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XR1     n1    rst   VDD  VDD sky130_fd_pr__pfet_01v8      W=1     L=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XB1     x1    VBN   VSS  VSS sky130_fd_pr__nfet_01v8      W=0.82  L=0.15  ad=0.2378 as=0.2378 pd=2.22  ps=2.22
XN1     n1    a1    x1   VSS sky130_fd_pr__nfet_01v8_lvt  W=1.5   L=0.15  ad=0.435 as=0.435 pd=3.58  ps=3.58
XFP1    a2    n1    VDD  VDD sky130_fd_pr__pfet_01v8      W=1     L=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XFN1    a2    n1    VSS  VSS sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XTP1_0  t1_0  n1    VDD  VDD sky130_fd_pr__pfet_01v8      W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XTN1_0  t1_0  n1    VSS  VSS sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XTP1_1  t1_1  t1_0  VDD  VDD sky130_fd_pr__pfet_01v8      W=0.84  L=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XTN1_1  t1_1  t1_0  VSS  VSS sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XTP1_2  S1    t1_1  VDD  VDD sky130_fd_pr__pfet_01v8      W=1.7   L=0.15  ad=0.493  as=0.493  pd=3.98   ps=3.98
XTN1_2  S1    t1_1  VSS  VSS sky130_fd_pr__nfet_01v8      W=0.84  L=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26

* stage 2
XP2     n2    a2    VDD  VDD sky130_fd_pr__pfet_01v8      W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XR2     n2    rst   VDD  VDD sky130_fd_pr__pfet_01v8      W=1     L=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XB2     x2    VBN   VSS  VSS sky130_fd_pr__nfet_01v8      W=0.82  L=0.15  ad=0.2378 as=0.2378 pd=2.22  ps=2.22
XN2     n2    a2    x2   VSS sky130_fd_pr__nfet_01v8_lvt  W=1.5   L=0.15  ad=0.435 as=0.435 pd=3.58  ps=3.58
XFP2    a3    n2    VDD  VDD sky130_fd_pr__pfet_01v8      W=1     L=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XFN2    a3    n2    VSS  VSS sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XTP2_0  t2_0  n2    VDD  VDD sky130_fd_pr__pfet_01v8      W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XTN2_0  t2_0  n2    VSS  VSS sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XTP2_1  t2_1  t2_0  VDD  VDD sky130_fd_pr__pfet_01v8      W=0.84  L=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XTN2_1  t2_1  t2_0  VSS  VSS sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XTP2_2  S2    t2_1  VDD  VDD sky130_fd_pr__pfet_01v8      W=1.7   L=0.15  ad=0.493  as=0.493  pd=3.98   ps=3.98
XTN2_2  S2    t2_1  VSS  VSS sky130_fd_pr__nfet_01v8      W=0.84  L=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26

* stage 3
XP3     n3    a3    VDD  VDD sky130_fd_pr__pfet_01v8      W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XR3     n3    rst   VDD  VDD sky130_fd_pr__pfet_01v8      W=1     L=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XB3     x3    VBN   VSS  VSS sky130_fd_pr__nfet_01v8      W=0.82  L=0.15  ad=0.2378 as=0.2378 pd=2.22  ps=2.22
XN3     n3    a3    x3   VSS sky130_fd_pr__nfet_01v8_lvt  W=1.5   L=0.15  ad=0.435 as=0.435 pd=3.58  ps=3.58
XFP3    a4    n3    VDD  VDD sky130_fd_pr__pfet_01v8      W=1     L=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XFN3    a4    n3    VSS  VSS sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XTP3_0  t3_0  n3    VDD  VDD sky130_fd_pr__pfet_01v8      W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XTN3_0  t3_0  n3    VSS  VSS sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XTP3_1  t3_1  t3_0  VDD  VDD sky130_fd_pr__pfet_01v8      W=0.84  L=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XTN3_1  t3_1  t3_0  VSS  VSS sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XTP3_2  S3    t3_1  VDD  VDD sky130_fd_pr__pfet_01v8      W=1.7   L=0.15  ad=0.493  as=0.493  pd=3.98   ps=3.98
XTN3_2  S3    t3_1  VSS  VSS sky130_fd_pr__nfet_01v8      W=0.84  L=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26

* stage 4
XP4     n4    a4    VDD  VDD sky130_fd_pr__pfet_01v8      W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XR4     n4    rst   VDD  VDD sky130_fd_pr__pfet_01v8      W=1     L=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XB4     x4    VBN   VSS  VSS sky130_fd_pr__nfet_01v8      W=0.82  L=0.15  ad=0.2378 as=0.2378 pd=2.22  ps=2.22
XN4     n4    a4    x4   VSS sky130_fd_pr__nfet_01v8_lvt  W=1.5   L=0.15  ad=0.435 as=0.435 pd=3.58  ps=3.58
XFP4    a5    n4    VDD  VDD sky130_fd_pr__pfet_01v8      W=1     L=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XFN4    a5    n4    VSS  VSS sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XTP4_0  t4_0  n4    VDD  VDD sky130_fd_pr__pfet_01v8      W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XTN4_0  t4_0  n4    VSS  VSS sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XTP4_1  t4_1  t4_0  VDD  VDD sky130_fd_pr__pfet_01v8      W=0.84  L=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XTN4_1  t4_1  t4_0  VSS  VSS sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XTP4_2  S4    t4_1  VDD  VDD sky130_fd_pr__pfet_01v8      W=1.7   L=0.15  ad=0.493  as=0.493  pd=3.98   ps=3.98
XTN4_2  S4    t4_1  VSS  VSS sky130_fd_pr__nfet_01v8      W=0.84  L=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26

* stage 5
XP5     n5    a5    VDD  VDD sky130_fd_pr__pfet_01v8      W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XR5     n5    rst   VDD  VDD sky130_fd_pr__pfet_01v8      W=1     L=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XB5     x5    VBN   VSS  VSS sky130_fd_pr__nfet_01v8      W=0.82  L=0.15  ad=0.2378 as=0.2378 pd=2.22  ps=2.22
XN5     n5    a5    x5   VSS sky130_fd_pr__nfet_01v8_lvt  W=1.5   L=0.15  ad=0.435 as=0.435 pd=3.58  ps=3.58
XFP5    a6    n5    VDD  VDD sky130_fd_pr__pfet_01v8      W=1     L=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XFN5    a6    n5    VSS  VSS sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XTP5_0  t5_0  n5    VDD  VDD sky130_fd_pr__pfet_01v8      W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XTN5_0  t5_0  n5    VSS  VSS sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XTP5_1  t5_1  t5_0  VDD  VDD sky130_fd_pr__pfet_01v8      W=0.84  L=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XTN5_1  t5_1  t5_0  VSS  VSS sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XTP5_2  S5    t5_1  VDD  VDD sky130_fd_pr__pfet_01v8      W=1.7   L=0.15  ad=0.493  as=0.493  pd=3.98   ps=3.98
XTN5_2  S5    t5_1  VSS  VSS sky130_fd_pr__nfet_01v8      W=0.84  L=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26

* stage 6, dummy
XP6     n6    a6    VDD  VDD sky130_fd_pr__pfet_01v8      W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XR6     n6    rst   VDD  VDD sky130_fd_pr__pfet_01v8      W=1     L=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XB6     x6    VBN   VSS  VSS sky130_fd_pr__nfet_01v8      W=0.82  L=0.15  ad=0.2378 as=0.2378 pd=2.22  ps=2.22
XN6     n6    a6    x6   VSS sky130_fd_pr__nfet_01v8_lvt  W=1.5   L=0.15  ad=0.435 as=0.435 pd=3.58  ps=3.58
XFP6    a7    n6    VDD  VDD sky130_fd_pr__pfet_01v8      W=1     L=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XFN6    a7    n6    VSS  VSS sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XTP6_0  t6_0  n6    VDD  VDD sky130_fd_pr__pfet_01v8      W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XTN6_0  t6_0  n6    VSS  VSS sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XTP6_1  t6_1  t6_0  VDD  VDD sky130_fd_pr__pfet_01v8      W=0.84  L=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XTN6_1  t6_1  t6_0  VSS  VSS sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XTP6_2  d6    t6_1  VDD  VDD sky130_fd_pr__pfet_01v8      W=1.7   L=0.15  ad=0.493  as=0.493  pd=3.98   ps=3.98
XTN6_2  d6    t6_1  VSS  VSS sky130_fd_pr__nfet_01v8      W=0.84  L=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26

.ends tdc_line_start
