* ------------------------------------------------------------------
* tdc_arm.spice  ARM buffer held past the fall of CLK
* ------------------------------------------------------------------

* ARM is CLK or its delayed copy clkd, so it rises with CLK and falls a
* hold time after CLK falls. The hold is sized on the extraction, where
* the delay inverters' nodes carry about as much wire as gate: 780 ps
* at ss_cold against 541 ps on the schematic alone.

.subckt tdc_arm VDD VSS CLK ARM

* delay inverters: d1 rises slowly through the longer PMOS when CLK falls
XMPA  d1   CLK  VDD  VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.2  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMNA  d1   CLK  VSS  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMPB  clkd d1   VDD  VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMNB  clkd d1   VSS  VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* first stage: NOR of CLK and clkd, the CLK PMOS next to mid
XMP1  mid  CLK  nor  VDD sky130_fd_pr__pfet_01v8 W=6    L=0.15 ad=1.74   as=1.74   pd=12.58 ps=12.58
XMP3  nor  clkd VDD  VDD sky130_fd_pr__pfet_01v8 W=6    L=0.15 ad=1.74   as=1.74   pd=12.58 ps=12.58
XMN1  mid  CLK  VSS  VSS sky130_fd_pr__nfet_01v8 W=3    L=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ fanout 6 into the output stage, as before
XMN3  mid  clkd VSS  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ holds mid low through the hold

* output stage
XMP2  ARM  mid  VDD  VDD sky130_fd_pr__pfet_01v8 W=36   L=0.15 ad=10.44  as=10.44  pd=72.58 ps=72.58  $ 24 tails, precharge gates and 0.12 pF of grid wire
XMN2  ARM  mid  VSS  VSS sky130_fd_pr__nfet_01v8 W=18   L=0.15 ad=5.22   as=5.22   pd=36.58 ps=36.58

.ends tdc_arm
