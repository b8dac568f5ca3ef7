* ------------------------------------------------------------------
* tdc_arm.spice  Tapered clock buffer for the arbiter tails
* ------------------------------------------------------------------

.subckt tdc_arm VDD VSS CLK ARM

* first stage
XMP1  mid  CLK  VDD  VDD sky130_fd_pr__pfet_01v8 W=6    L=0.15 ad=1.74   as=1.74   pd=12.58 ps=12.58  $ fanout 6 into the output stage
XMN1  mid  CLK  VSS  VSS sky130_fd_pr__nfet_01v8 W=3    L=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58

* output stage
XMP2  ARM  mid  VDD  VDD sky130_fd_pr__pfet_01v8 W=36   L=0.15 ad=10.44  as=10.44  pd=72.58 ps=72.58  $ 24 tails, precharge gates and 0.12 pF of grid wire
XMN2  ARM  mid  VSS  VSS sky130_fd_pr__nfet_01v8 W=18   L=0.15 ad=5.22   as=5.22   pd=36.58 ps=36.58

.ends tdc_arm
