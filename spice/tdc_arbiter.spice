* ------------------------------------------------------------------
* tdc_arbiter.spice  Dynamic latch arbiter with held output
* ------------------------------------------------------------------

.subckt tdc_arbiter VDD VSS ARM INS INP Q

* tail and input pair
XMT   tail ARM  VSS  VSS sky130_fd_pr__nfet_01v8 W=4    L=0.15 ad=1.16   as=1.16   pd=8.58 ps=8.58  $ 2x a branch, so one input alone is not tail-limited
XMIS  xs   INS  tail VSS sky130_fd_pr__nfet_01v8 W=2    L=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ tap load the lines are sized for
XMIP  xp   INP  tail VSS sky130_fd_pr__nfet_01v8 W=2    L=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58

* cross-coupled pair
XMNS  outs outp xs   VSS sky130_fd_pr__nfet_01v8 W=2    L=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ matches the input device
XMNP  outp outs xp   VSS sky130_fd_pr__nfet_01v8 W=2    L=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
XMPS  outs outp VDD  VDD sky130_fd_pr__pfet_01v8 W=2    L=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ holds the losing side high
XMPP  outp outs VDD  VDD sky130_fd_pr__pfet_01v8 W=2    L=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58

* precharge
XMRS  outs ARM  VDD  VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, 2.5 ns to restore
XMRP  outp ARM  VDD  VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMXS  xs   ARM  VDD  VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMXP  xp   ARM  VDD  VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output inverters
* Drive the latch through inverters, because a NAND latch on outs and outp
* loads them by its held state and gives an offset of over 1 ps that follows Q.
XMIS1 set  outs VDD  VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1   $ strong pull-up for an early trip
XMIS2 set  outs VSS  VSS sky130_fd_pr__nfet_01v8 W=0.63 L=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XMIP1 rst  outp VDD  VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1
XMIP2 rst  outp VSS  VSS sky130_fd_pr__nfet_01v8 W=0.63 L=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84

* set-reset latch
XLP1  lp   set  VDD  VDD sky130_fd_pr__pfet_01v8 W=2.8  L=0.15 ad=0.812  as=0.812  pd=6.18 ps=6.18  $ stacked pair, wide for the falling Q
XLP2  qp   qs   lp   VDD sky130_fd_pr__pfet_01v8 W=2.8  L=0.15 ad=0.812  as=0.812  pd=6.18 ps=6.18
XLP3  qp   set  VSS  VSS sky130_fd_pr__nfet_01v8 W=1    L=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ drives the output buffer's gates
XLP4  qp   qs   VSS  VSS sky130_fd_pr__nfet_01v8 W=1    L=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XLS1  ls   rst  VDD  VDD sky130_fd_pr__pfet_01v8 W=2.8  L=0.15 ad=0.812  as=0.812  pd=6.18 ps=6.18
XLS2  qs   qp   ls   VDD sky130_fd_pr__pfet_01v8 W=2.8  L=0.15 ad=0.812  as=0.812  pd=6.18 ps=6.18
XLS3  qs   rst  VSS  VSS sky130_fd_pr__nfet_01v8 W=1    L=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XLS4  qs   qp   VSS  VSS sky130_fd_pr__nfet_01v8 W=1    L=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58

* output buffer
* Sized for the top row, whose Q line runs down the whole grid. At 0.84/0.42 um
* the last Q settled after CLK fell at ss_cold.
XMOP  Q    qp   VDD  VDD sky130_fd_pr__pfet_01v8 W=2.8  L=0.15 ad=0.812  as=0.812  pd=6.18 ps=6.18  $ about 10 fF of column line and 5 fF encoder input
XMON  Q    qp   VSS  VSS sky130_fd_pr__nfet_01v8 W=1.4  L=0.15 ad=0.406  as=0.406  pd=3.38 ps=3.38

.ends tdc_arbiter
