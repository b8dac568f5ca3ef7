* ------------------------------------------------------------------
* tdc_arm.spice  Tapered clock buffer for the arbiter tails
* ------------------------------------------------------------------

.subckt tdc_arm VDD VSS CLK ARM

* first stage
XMP1  mid  CLK  VDD  VDD sky130_fd_pr__pfet_01v8 W=2    L=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58   $ light load on CLK
XMN1  mid  CLK  VSS  VSS sky130_fd_pr__nfet_01v8 W=1    L=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

* output stage
XMP2  ARM  mid  VDD  VDD sky130_fd_pr__pfet_01v8 W=12   L=0.15 ad=3.48   as=3.48   pd=24.58 ps=24.58  $ 24 tails and precharge gates plus wire
XMN2  ARM  mid  VSS  VSS sky130_fd_pr__nfet_01v8 W=6    L=0.15 ad=1.74   as=1.74   pd=12.58 ps=12.58

.ends tdc_arm
