* Weapex trough detector: symmetrical OTA into a common-gate nMOS rectifier onto an 8 pF hold

.subckt trough_det VDD VSS IN FB HOLD CLRD VCL VBN VBP VCN VCP VR

* VCN is not used: the nMOS cascodes take VR, as the output cascode must sit where the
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
* The output conducts near 0.25 V, so the sink and its cascode share about 0.22 V at ss_cold.
* Every nMOS cascode takes VR: its source then sits UT*ln(25) below the conducting output
* at any corner, and the diodes see the same drain voltage as the sink.
XMld1 ld1 in1 VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=20 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 120 um2, weak inversion so it saturates in 0.13 V
XMlc1 in1 VR ld1 VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; cascode at 50 nA
XMld2 ld2 in2 VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=20 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; matched to XMld1
XMlc2 in2 VR ld2 VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; cascode at 50 nA

* output sink
* The output branches run at twice the load current, so the OTA can still deliver
* 100 nA through the rectifier close to the rail.
XMsk1 sk in1 VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=20 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; mirror unit
XMsk2 sk in1 VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=20 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; mirror unit
XMskc out VR sk VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; cascode at 100 nA, same density as XMlc1

* crossover to the pMOS mirror
XMxo xo in2 VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=20 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; mirror unit
XMxoc pdiode VR xo VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; cascode at 50 nA

* pMOS mirror, cascoded diode
XMpd pmid pdiode VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 80 um2, moderate inversion
XMpdc pdiode VCP pmid VDD sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; cascode at 50 nA

* output source
XMsr1 sr pdiode VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; mirror unit
XMsr2 sr pdiode VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; mirror unit
XMsrc out VCP sr VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; cascode at 100 nA, same density as XMpdc

* rectifier
XMrect HOLD VR out VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; geometry of the VRN replica, least n+ junction on the hold

* hold
* The resistor puts a zero at 1/(Rz*CH) under the loop's crossover. At 100 pA the rectifier's
* pole gm/C(out) falls below the crossover, and the zero gives back the phase. It drops
* nothing once the hold stops.
XRz HOLD cap VSS sky130_fd_pr__res_high_po W=0.35 L=750 ; 750 k
XCh cap VSS sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 m=80 ; 8 pF, zero at 26 kHz with XRz

* bleed
* Two narrow off pMOS push the hold up by 0.25 pA net at ff_hot and 3 fA at tt. They
* outweigh the n+ junctions of the rectifier and the clear device, which would otherwise
* let TROUGH creep down. Narrow pMOS leak more than wide ones here.
XMbleed1 cap VDD VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; narrow, short for subthreshold leak
XMbleed2 cap VDD VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; longer, trims the ff_hot droop

* clear
XMci1 clrb CLRD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; input inverter
XMci2 clrb CLRD VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMcd1 clr clrb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; gate driver
XMcd2 clr clrb VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMclr cap clr VCL VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; 10 k on, little release charge

* output clamp
* The OTA would otherwise pull its full output current out of the clear level while CLRD is
* high, so its output is parked on the rail where the rectifier blocks.
XMpark out clrb VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; low leak on the OTA output

* estimated wire loads
Cwtail tail VSS 3f
Cwin1 in1 VSS 3f
Cwin2 in2 VSS 3f
Cwpd pdiode VSS 3f
Cwout out VSS 5f
Cwhold HOLD VSS 10f
Cwclr clr VSS 2f

.ends trough_det
