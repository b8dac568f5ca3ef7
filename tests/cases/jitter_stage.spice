* ------------------------------------------------------------------
* jitter_stage.spice  One starved stage for the device reader
* ------------------------------------------------------------------

.subckt stage VDD VSS A2 VBN N2
XP2     n2    a2    VDD  VDD  sky130_fd_pr__pfet_01v8       W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XN2     n2    a2    x2   VSS  sky130_fd_pr__nfet_01v8_lvt   W=1.5   L=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58    $ switch
XB2     x2    VBN   VSS  VSS  sky130_fd_pr__nfet_01v8       W=6.6   L=0.5
+       ad=1.914  as=1.914  pd=13.78  ps=13.78
XN12    n12   a12   x12  VSS  sky130_fd_pr__nfet_01v8_lvt   W=3     L=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58
XB12    y12   VBN   VSS  VSS  sky130_fd_pr__nfet_01v8       W=6.6   L=0.5   ad=1.914  as=1.914  pd=13.78  ps=13.78
XN3     n3    a3    x3   VSS  sky130_fd_pr__nfet_01v8_lvt   W=1.5   L=0.15  ad=0.435  as=0.435  pd=3.58
.ends stage
