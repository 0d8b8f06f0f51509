* Weapex peak detector: symmetrical OTA into a common-gate pMOS rectifier onto a 4 pF hold

.subckt peak_det VDD VSS IN FB HOLD CLRD VCL VBN VBP VCN VCP VR

* tail
XMtail tail VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit P, 100 nA

* input pair, degenerated
* The wells sit on VDD, not on the tail. A well on the tail couples the FB gate's depletion
* charge to the tail, which follows IN, and that kicked each hold 0.25 mV back toward the
* baseline once a spike had passed.
* The source resistors take a third off the pair's gm. That keeps the loop's crossover
* away from the mirror poles at ff_hot, where the margin was 44 deg without them.
* The mirrors, not the pair, set most of the offset, so they run in strong inversion.
XMin1 in1 IN src1 VDD sky130_fd_pr__pfet_01v8 W=60 L=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 ; 60 um2 for offset, weak inversion
XMin2 in2 FB src2 VDD sky130_fd_pr__pfet_01v8 W=60 L=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 ; matched to XMin1
XRsrc1 tail src1 VSS sky130_fd_pr__res_high_po W=0.35 L=500 ; 500 k, 25 mV at 50 nA
XRsrc2 tail src2 VSS sky130_fd_pr__res_high_po W=0.35 L=500 ; matched to XRsrc1

* nMOS loads, cascoded diodes
XMld1 ld1 in1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 40 um2, strong inversion for matching
XMlc1 in1 VCN ld1 VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; cascode at 50 nA
XMld2 ld2 in2 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 40 um2, strong inversion for matching
XMlc2 in2 VCN ld2 VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; cascode at 50 nA

* output sink
* The output branches run at twice the load current, so the OTA can still deliver
* 100 nA through the rectifier close to the rail.
XMsk1 sk in1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror unit
XMsk2 sk in1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror unit
XMskc out VCN sk VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; cascode at 100 nA

* crossover to the pMOS mirror
XMxo xo in2 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror unit
XMxoc pdiode VCN xo VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; cascode at 50 nA

* pMOS mirror, cascoded diode
XMpd pmid pdiode VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 40 um2, strong inversion for matching
XMpdc pdiode VCP pmid VDD sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; cascode at 50 nA

* output source
XMsr1 sr pdiode VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror unit
XMsr2 sr pdiode VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror unit
XMsrc out VCP sr VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; cascode at 100 nA

* rectifier
XMrect HOLD VR out VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 4x the VRP replica so 100 nA fits under the output cascode, two fingers halve the drain on the hold

* hold
XCh HOLD VSS sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 m=40 ; 4 pF

* bleed
* An off nMOS pulls the hold down by 0.45 pA net at ff_hot and 20 fA at tt. It outweighs
* the rectifier's p+ junction, which would otherwise let PEAK creep up. A narrow long
* device leaks relatively more at ss_cold than the junction does, which keeps the sign there.
XMbleed HOLD VSS VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; narrow and long for a flat leak over corners

* clear
XMci1 clrb CLRD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; input inverter
XMci2 clrb CLRD VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMcd1 clr clrb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; gate driver
XMcd2 clr clrb VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMclr HOLD clr VCL VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; 10 k on, little release charge

* output clamp
* The OTA would otherwise push its full output current into the clear level while CLRD is
* high, so its output is parked on the rail where the rectifier blocks.
XMpark out clr VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; low leak on the OTA output

* estimated wire loads
Cwtail tail VSS 3f
Cwsrc1 src1 VSS 2f
Cwsrc2 src2 VSS 2f
Cwin1 in1 VSS 3f
Cwin2 in2 VSS 3f
Cwpd pdiode VSS 3f
Cwout out VSS 5f
Cwhold HOLD VSS 10f
Cwclr clr VSS 2f

.ends peak_det
