* ------------------------------------------------------------------
* tdc_bias.spice  Trimmed bias for the starved delay lines
* ------------------------------------------------------------------

.subckt tdc_bias VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 VBN

* ------------------------------------------------------------------
* Reference (VDD - VGS)/R
* ------------------------------------------------------------------

* Eleven equal segments, as drawn. The model adds a contact resistance
* to every segment, so the schematic splits the resistor the same way.
XR1   VDD  r1    VSS  sky130_fd_pr__res_high_po  w=0.35 l=29.64                                       $ 4 uA at tt
XR2   r1   r2    VSS  sky130_fd_pr__res_high_po  w=0.35 l=29.64
XR3   r2   r3    VSS  sky130_fd_pr__res_high_po  w=0.35 l=29.64
XR4   r3   r4    VSS  sky130_fd_pr__res_high_po  w=0.35 l=29.64
XR5   r4   r5    VSS  sky130_fd_pr__res_high_po  w=0.35 l=29.64
XR6   r5   r6    VSS  sky130_fd_pr__res_high_po  w=0.35 l=29.64
XR7   r6   r7    VSS  sky130_fd_pr__res_high_po  w=0.35 l=29.64
XR8   r7   r8    VSS  sky130_fd_pr__res_high_po  w=0.35 l=29.64
XR9   r8   r9    VSS  sky130_fd_pr__res_high_po  w=0.35 l=29.64
XR10  r9   r10   VSS  sky130_fd_pr__res_high_po  w=0.35 l=29.64
XR11  r10  ref   VSS  sky130_fd_pr__res_high_po  w=0.35 l=29.64
XMR   ref  ref   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  W=32  L=2    ad=9.28  as=9.28  pd=64.58  ps=64.58  $ eight trim units

* ------------------------------------------------------------------
* Trim legs
* ------------------------------------------------------------------

* One unit is W=4 L=2, and the layout draws every unit as its own
* device, so the extracted weights are exact. The schematic's legs are
* single devices, and the narrow-width effect spreads its code steps
* (2.4 to 3.3 percent at tt, against 2.76 extracted).

XSF   sum  VDD   lf   VSS  sky130_fd_pr__nfet_01v8      W=24  L=0.15 ad=6.96  as=6.96  pd=48.58  ps=48.58  $ same drop as the trim switches
XMF   lf   ref   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  W=96  L=2    ad=27.84 as=27.84 pd=192.58 ps=192.58 $ 24 units, code 0 is 0.75 of code 8

XS0   sum  TRIM0 l0   VSS  sky130_fd_pr__nfet_01v8      W=1   L=0.15 ad=0.29  as=0.29  pd=2.58   ps=2.58   $ switch width follows its leg
XM0   l0   ref   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  W=4   L=2    ad=1.16  as=1.16  pd=8.58   ps=8.58   $ 1 unit

XS1   sum  TRIM1 l1   VSS  sky130_fd_pr__nfet_01v8      W=2   L=0.15 ad=0.58  as=0.58  pd=4.58   ps=4.58
XM1   l1   ref   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  W=8   L=2    ad=2.32  as=2.32  pd=16.58  ps=16.58  $ 2 units

XS2   sum  TRIM2 l2   VSS  sky130_fd_pr__nfet_01v8      W=4   L=0.15 ad=1.16  as=1.16  pd=8.58   ps=8.58
XM2   l2   ref   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  W=16  L=2    ad=4.64  as=4.64  pd=32.58  ps=32.58  $ 4 units

XS3   sum  TRIM3 l3   VSS  sky130_fd_pr__nfet_01v8      W=8   L=0.15 ad=2.32  as=2.32  pd=16.58  ps=16.58
XM3   l3   ref   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  W=32  L=2    ad=9.28  as=9.28  pd=64.58  ps=64.58  $ 8 units

* ------------------------------------------------------------------
* PMOS mirror into the VBN diode
* ------------------------------------------------------------------

* Short L keeps VSG near 1 V, because the long-channel pfet_01v8
* threshold is about 1 V and would starve the legs at 1.62 V.
XMP1  sum  sum   VDD  VDD  sky130_fd_pr__pfet_01v8      W=24  L=0.5  ad=6.96  as=6.96  pd=48.58  ps=48.58
XMP2  VBN  sum   VDD  VDD  sky130_fd_pr__pfet_01v8      W=96  L=0.5  ad=27.84 as=27.84 pd=192.58 ps=192.58 $ four times the sum, VBN 1.22 V at tt

* The VBN diode is one minimum device at the current density of the
* four that it replaces, so VBN and its corners are unchanged. The kit
* scales the corner shift of VT by the same narrow-width factor as the
* mismatch, so a narrow diode sits higher at ss and lower at ff than
* the wide L = 0.5 starvers, and the lines' current rises where their
* fixed delay is slow.
XMD   VBN  VBN   VSS  VSS  sky130_fd_pr__nfet_01v8      W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 64 uA at code 8

* ------------------------------------------------------------------
* VBN decoupling
* ------------------------------------------------------------------

* 9.6 pF, about 24 times the 0.4 pF of the twelve starving gates. One
* 3.2 pF cap moved t1 by 0.5 ps through the droop of VBN.
* Six 28.24 um squares, because the kit's generator draws at most 30 um
* a side. By the model's area and perimeter terms they give 0.03 percent
* more than three 40 um squares.
XC1   VBN  VSS  sky130_fd_pr__cap_mim_m3_1  w=28.24 l=28.24
XC2   VBN  VSS  sky130_fd_pr__cap_mim_m3_1  w=28.24 l=28.24
XC3   VBN  VSS  sky130_fd_pr__cap_mim_m3_1  w=28.24 l=28.24
XC4   VBN  VSS  sky130_fd_pr__cap_mim_m3_1  w=28.24 l=28.24
XC5   VBN  VSS  sky130_fd_pr__cap_mim_m3_1  w=28.24 l=28.24
XC6   VBN  VSS  sky130_fd_pr__cap_mim_m3_1  w=28.24 l=28.24

.ends tdc_bias
