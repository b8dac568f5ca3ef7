* ------------------------------------------------------------------
* tdc_line_stop.spice  Stop delay line, four stages and a dummy
* ------------------------------------------------------------------

.subckt tdc_line_stop VDD VSS IN VBN P0 P1 P2 P3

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
XB0     x0    VBN   VSS  VSS sky130_fd_pr__nfet_01v8      W=1.5   L=0.15  ad=0.435 as=0.435 pd=3.58  ps=3.58  $ sets t2 = 60 ps at code 8
XN0     n0    a0    x0   VSS sky130_fd_pr__nfet_01v8_lvt  W=2     L=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ low-Vt switch keeps the stack fast
XFP0    a1    n0    VDD  VDD sky130_fd_pr__pfet_01v8      W=2     L=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58  $ as fast as the loads allow
XFN0    a1    n0    VSS  VSS sky130_fd_pr__nfet_01v8      W=0.6   L=0.15  ad=0.174  as=0.174  pd=1.78   ps=1.78  $ skewed high threshold for the rising edge
XTP0_0  t0_0  n0    VDD  VDD sky130_fd_pr__pfet_01v8      W=0.63  L=0.15  ad=0.1827 as=0.1827 pd=1.84   ps=1.84  $ 1.5 times the start tap buffer
XTN0_0  t0_0  n0    VSS  VSS sky130_fd_pr__nfet_01v8      W=0.63  L=0.15  ad=0.1827 as=0.1827 pd=1.84   ps=1.84
XTP0_1  t0_1  t0_0  VDD  VDD sky130_fd_pr__pfet_01v8      W=1.26  L=0.15  ad=0.3654 as=0.3654 pd=3.1    ps=3.1
XTN0_1  t0_1  t0_0  VSS  VSS sky130_fd_pr__nfet_01v8      W=0.63  L=0.15  ad=0.1827 as=0.1827 pd=1.84   ps=1.84
XTP0_2  P0    t0_1  VDD  VDD sky130_fd_pr__pfet_01v8      W=3     L=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58  $ 6 arbiters plus wire
XTN0_2  P0    t0_1  VSS  VSS sky130_fd_pr__nfet_01v8      W=1.26  L=0.15  ad=0.3654 as=0.3654 pd=3.1    ps=3.1

* stage 1
XP1     n1    a1    VDD  VDD sky130_fd_pr__pfet_01v8      W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XR1     n1    rst   VDD  VDD sky130_fd_pr__pfet_01v8      W=1     L=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XB1     x1    VBN   VSS  VSS sky130_fd_pr__nfet_01v8      W=1.5   L=0.15  ad=0.435 as=0.435 pd=3.58  ps=3.58
XN1     n1    a1    x1   VSS sky130_fd_pr__nfet_01v8_lvt  W=2     L=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
XFP1    a2    n1    VDD  VDD sky130_fd_pr__pfet_01v8      W=2     L=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XFN1    a2    n1    VSS  VSS sky130_fd_pr__nfet_01v8      W=0.6   L=0.15  ad=0.174  as=0.174  pd=1.78   ps=1.78
XTP1_0  t1_0  n1    VDD  VDD sky130_fd_pr__pfet_01v8      W=0.63  L=0.15  ad=0.1827 as=0.1827 pd=1.84   ps=1.84
XTN1_0  t1_0  n1    VSS  VSS sky130_fd_pr__nfet_01v8      W=0.63  L=0.15  ad=0.1827 as=0.1827 pd=1.84   ps=1.84
XTP1_1  t1_1  t1_0  VDD  VDD sky130_fd_pr__pfet_01v8      W=1.26  L=0.15  ad=0.3654 as=0.3654 pd=3.1    ps=3.1
XTN1_1  t1_1  t1_0  VSS  VSS sky130_fd_pr__nfet_01v8      W=0.63  L=0.15  ad=0.1827 as=0.1827 pd=1.84   ps=1.84
XTP1_2  P1    t1_1  VDD  VDD sky130_fd_pr__pfet_01v8      W=3     L=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58
XTN1_2  P1    t1_1  VSS  VSS sky130_fd_pr__nfet_01v8      W=1.26  L=0.15  ad=0.3654 as=0.3654 pd=3.1    ps=3.1

* stage 2
XP2     n2    a2    VDD  VDD sky130_fd_pr__pfet_01v8      W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XR2     n2    rst   VDD  VDD sky130_fd_pr__pfet_01v8      W=1     L=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XB2     x2    VBN   VSS  VSS sky130_fd_pr__nfet_01v8      W=1.5   L=0.15  ad=0.435 as=0.435 pd=3.58  ps=3.58
XN2     n2    a2    x2   VSS sky130_fd_pr__nfet_01v8_lvt  W=2     L=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
XFP2    a3    n2    VDD  VDD sky130_fd_pr__pfet_01v8      W=2     L=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XFN2    a3    n2    VSS  VSS sky130_fd_pr__nfet_01v8      W=0.6   L=0.15  ad=0.174  as=0.174  pd=1.78   ps=1.78
XTP2_0  t2_0  n2    VDD  VDD sky130_fd_pr__pfet_01v8      W=0.63  L=0.15  ad=0.1827 as=0.1827 pd=1.84   ps=1.84
XTN2_0  t2_0  n2    VSS  VSS sky130_fd_pr__nfet_01v8      W=0.63  L=0.15  ad=0.1827 as=0.1827 pd=1.84   ps=1.84
XTP2_1  t2_1  t2_0  VDD  VDD sky130_fd_pr__pfet_01v8      W=1.26  L=0.15  ad=0.3654 as=0.3654 pd=3.1    ps=3.1
XTN2_1  t2_1  t2_0  VSS  VSS sky130_fd_pr__nfet_01v8      W=0.63  L=0.15  ad=0.1827 as=0.1827 pd=1.84   ps=1.84
XTP2_2  P2    t2_1  VDD  VDD sky130_fd_pr__pfet_01v8      W=3     L=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58
XTN2_2  P2    t2_1  VSS  VSS sky130_fd_pr__nfet_01v8      W=1.26  L=0.15  ad=0.3654 as=0.3654 pd=3.1    ps=3.1

* stage 3
XP3     n3    a3    VDD  VDD sky130_fd_pr__pfet_01v8      W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XR3     n3    rst   VDD  VDD sky130_fd_pr__pfet_01v8      W=1     L=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XB3     x3    VBN   VSS  VSS sky130_fd_pr__nfet_01v8      W=1.5   L=0.15  ad=0.435 as=0.435 pd=3.58  ps=3.58
XN3     n3    a3    x3   VSS sky130_fd_pr__nfet_01v8_lvt  W=2     L=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
XFP3    a4    n3    VDD  VDD sky130_fd_pr__pfet_01v8      W=2     L=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XFN3    a4    n3    VSS  VSS sky130_fd_pr__nfet_01v8      W=0.6   L=0.15  ad=0.174  as=0.174  pd=1.78   ps=1.78
XTP3_0  t3_0  n3    VDD  VDD sky130_fd_pr__pfet_01v8      W=0.63  L=0.15  ad=0.1827 as=0.1827 pd=1.84   ps=1.84
XTN3_0  t3_0  n3    VSS  VSS sky130_fd_pr__nfet_01v8      W=0.63  L=0.15  ad=0.1827 as=0.1827 pd=1.84   ps=1.84
XTP3_1  t3_1  t3_0  VDD  VDD sky130_fd_pr__pfet_01v8      W=1.26  L=0.15  ad=0.3654 as=0.3654 pd=3.1    ps=3.1
XTN3_1  t3_1  t3_0  VSS  VSS sky130_fd_pr__nfet_01v8      W=0.63  L=0.15  ad=0.1827 as=0.1827 pd=1.84   ps=1.84
XTP3_2  P3    t3_1  VDD  VDD sky130_fd_pr__pfet_01v8      W=3     L=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58
XTN3_2  P3    t3_1  VSS  VSS sky130_fd_pr__nfet_01v8      W=1.26  L=0.15  ad=0.3654 as=0.3654 pd=3.1    ps=3.1

* stage 4, dummy
XP4     n4    a4    VDD  VDD sky130_fd_pr__pfet_01v8      W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XR4     n4    rst   VDD  VDD sky130_fd_pr__pfet_01v8      W=1     L=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XB4     x4    VBN   VSS  VSS sky130_fd_pr__nfet_01v8      W=1.5   L=0.15  ad=0.435 as=0.435 pd=3.58  ps=3.58
XN4     n4    a4    x4   VSS sky130_fd_pr__nfet_01v8_lvt  W=2     L=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
XFP4    a5    n4    VDD  VDD sky130_fd_pr__pfet_01v8      W=2     L=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XFN4    a5    n4    VSS  VSS sky130_fd_pr__nfet_01v8      W=0.6   L=0.15  ad=0.174  as=0.174  pd=1.78   ps=1.78
XTP4_0  t4_0  n4    VDD  VDD sky130_fd_pr__pfet_01v8      W=0.63  L=0.15  ad=0.1827 as=0.1827 pd=1.84   ps=1.84
XTN4_0  t4_0  n4    VSS  VSS sky130_fd_pr__nfet_01v8      W=0.63  L=0.15  ad=0.1827 as=0.1827 pd=1.84   ps=1.84
XTP4_1  t4_1  t4_0  VDD  VDD sky130_fd_pr__pfet_01v8      W=1.26  L=0.15  ad=0.3654 as=0.3654 pd=3.1    ps=3.1
XTN4_1  t4_1  t4_0  VSS  VSS sky130_fd_pr__nfet_01v8      W=0.63  L=0.15  ad=0.1827 as=0.1827 pd=1.84   ps=1.84
XTP4_2  d4    t4_1  VDD  VDD sky130_fd_pr__pfet_01v8      W=3     L=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58
XTN4_2  d4    t4_1  VSS  VSS sky130_fd_pr__nfet_01v8      W=1.26  L=0.15  ad=0.3654 as=0.3654 pd=3.1    ps=3.1

.ends tdc_line_stop
