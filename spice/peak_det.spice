* Weapex peak detector: symmetrical OTA into a common-gate pMOS rectifier onto an 8 pF hold

.subckt peak_det VDD VSS IN FB HOLD CLRD VCL VBN VBP VCN VCP VR

* VCP is not used: the pMOS cascodes take VR, as the output cascode must sit where the
* rectifier conducts. The pin stays so that every instance keeps its order.

* tail
XMtail tail VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit P, 100 nA

* input pair
* The wells sit on VDD, not on the tail. A well on the tail couples the FB gate's depletion
* charge to the tail, which follows IN, and that kicked each hold 0.25 mV back toward the
* baseline once a spike had passed.
XMin1 in1 IN tail VDD sky130_fd_pr__pfet_01v8 W=100 L=1 ad=29 as=29 pd=200.58 ps=200.58 ; 100 um2 for offset, weak inversion
XMin2 in2 FB tail VDD sky130_fd_pr__pfet_01v8 W=100 L=1 ad=29 as=29 pd=200.58 ps=200.58 ; matched to XMin1

* nMOS loads, cascoded diodes
XMld1 ld1 in1 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 80 um2, moderate inversion
XMlc1 in1 VCN ld1 VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; cascode at 50 nA
XMld2 ld2 in2 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matched to XMld1
XMlc2 in2 VCN ld2 VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; cascode at 50 nA

* output sink
* The output branches run at twice the load current, so the OTA can still deliver
* 100 nA through the rectifier close to the rail.
XMsk1 sk in1 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; mirror unit
XMsk2 sk in1 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; mirror unit
XMskc out VCN sk VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; cascode at 100 nA, same density as XMlc1

* crossover to the pMOS mirror
XMxo xo in2 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; mirror unit
XMxoc pdiode VCN xo VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; cascode at 50 nA

* pMOS mirror, cascoded diode
* The output conducts about 0.37 V below VDD. Every pMOS cascode takes VR, so its source
* sits a fixed UT*ln ratio above the conducting output and the diode sees the same drain
* voltage as the source.
XMpd pmid pdiode VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 80 um2, saturates in the 0.15 V left under the output
XMpdc pdiode VR pmid VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; cascode at 50 nA

* output source
XMsr1 sr pdiode VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; mirror unit
XMsr2 sr pdiode VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; mirror unit
XMsrc out VR sr VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; cascode at 100 nA, same density as XMpdc

* rectifier
XMrect HOLD VR out VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; wide so 100 nA fits under the output source, two fingers halve the drain on the hold

* hold
* The resistor puts a zero at 1/(Rz*CH) under the loop's crossover. At 100 pA the rectifier's
* pole gm/C(out) falls below the crossover, and the zero gives back the phase. It drops
* nothing once the hold stops.
XRz HOLD cap VSS sky130_fd_pr__res_high_po W=0.35 L=750 ; 750 k
XCh cap VSS sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 m=80 ; 8 pF, zero at 26 kHz with XRz

* bleed
* An off nMOS pulls the hold down by 0.45 pA net at ff_hot and 20 fA at tt. It outweighs
* the rectifier's p+ junction, which would otherwise let PEAK creep up. A narrow long
* device leaks relatively more at ss_cold than the junction does, which keeps the sign there.
XMbleed cap VSS VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; narrow and long for a flat leak over corners

* clear
XMci1 clrb CLRD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; input inverter
XMci2 clrb CLRD VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMcd1 clr clrb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; gate driver
XMcd2 clr clrb VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMclr cap clr VCL VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; 10 k on, little release charge

* output clamp
* The OTA would otherwise push its full output current into the clear level while CLRD is
* high, so its output is parked on the rail where the rectifier blocks.
XMpark out clr VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; low leak on the OTA output

* estimated wire loads
Cwtail tail VSS 3f
Cwin1 in1 VSS 3f
Cwin2 in2 VSS 3f
Cwpd pdiode VSS 3f
Cwout out VSS 5f
Cwhold HOLD VSS 10f
Cwclr clr VSS 2f

.ends peak_det
