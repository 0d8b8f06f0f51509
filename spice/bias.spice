* Weapex bias tree: mirror lines, cascode and rectifier levels, VCM and clear levels from IBIAS

.subckt bias VDD VSS IBIAS VBN VBP VCN VCP VCM VCLP VCLT VRP VRN IPR IPRP VIS RST_N

* reference diode
XMref1 IBIAS IBIAS ref1 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit N as two strings of two in series, so it matches its
XMref2 ref1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copies as a unit does with four times the area, sets VBN at 100 nA
XMref3 IBIAS IBIAS ref2 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMref4 ref2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRgate IBIAS VBN VSS sky130_fd_pr__res_high_po W=0.35 L=10 ; 10 k gate-line isolation from the pad
XCbn VBN VSS sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9
Cwbn VBN VSS 20f ; estimated wire load, gate line to every block

* pMOS mirror line
XMbp1 VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit N
XMbp2 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit P diode
XCbp VBP VDD sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9
Cwbp VBP VSS 20f ; estimated wire load

* nMOS cascode level
* Three long narrow devices in series run in strong inversion at 100 nA, so VCN sits high
* enough that the folding sinks keep 4 UT and 50 mV of Vds at every corner.
XMcn1 VCN VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit P
XMcn2 VCN VCN cn1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; strong inversion
XMcn3 cn1 VCN cn2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; stacked, L past the model's bin limit
XMcn4 cn2 VCN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; third in the stack for the folding sinks' headroom
Cwcn VCN VSS 15f ; estimated wire load

* pMOS cascode level
XMcp1 VCP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit N
XMcp2 VCP VCP cp1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; strong inversion
XMcp3 cp1 VCP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; stacked, W=0.42 L=20 fails the ss model check
Cwcp VCP VSS 15f ; estimated wire load

* pseudo-resistor current, about 16 pA
* Four mirrors divide IBIAS by unit counts only: N parallel units on the diode side and M
* units stacked in series on the output side. A stack conducts more than 1/M of its diode
* in weak inversion, so the counts were set from simulation at tt. The long units are for
* matching at nA and pA, and the last stack has one 2 um drain on the line into IPR.
XMpr0a1 pr0a1 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit N, two strings of 8 in series, the same ratio as 4 in series with twice the area against the VBN mirror mismatch
XMpr0a2 pr0a2 VBN pr0a1 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpr0a3 pr0a3 VBN pr0a2 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpr0a4 pr0a4 VBN pr0a3 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpr0a5 pr0a5 VBN pr0a4 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpr0a6 pr0a6 VBN pr0a5 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpr0a7 pr0a7 VBN pr0a6 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpr0a8 pr1 VBN pr0a7 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpr0b1 pr0b1 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpr0b2 pr0b2 VBN pr0b1 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpr0b3 pr0b3 VBN pr0b2 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpr0b4 pr0b4 VBN pr0b3 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpr0b5 pr0b5 VBN pr0b4 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpr0b6 pr0b6 VBN pr0b5 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpr0b7 pr0b7 VBN pr0b6 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpr0b8 pr1 VBN pr0b7 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

XMpr1d1 pr1 pr1 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; P diode, 5 in parallel
XMpr1d2 pr1 pr1 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpr1d3 pr1 pr1 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpr1d4 pr1 pr1 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpr1d5 pr1 pr1 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpr1s1 pr1a pr1 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 3 in series
XMpr1s2 pr1b pr1 pr1a VDD sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpr1s3 pr2 pr1 pr1b VDD sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

XMpr2d1 pr2 pr2 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; N diode, 4 in parallel, 80 um2 each for weak-inversion matching
XMpr2d2 pr2 pr2 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpr2d3 pr2 pr2 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpr2d4 pr2 pr2 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpr2s1 pr2a pr2 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2 in series
XMpr2s2 pr3 pr2 pr2a VSS sky130_fd_pr__nfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

XMpr3d1 pr3 pr3 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; P diode, 4 in parallel
XMpr3d2 pr3 pr3 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpr3d3 pr3 pr3 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpr3d4 pr3 pr3 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpr3s1 pr3a pr3 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 6 in series into IPR
XMpr3s2 pr3b pr3 pr3a VDD sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpr3s3 pr3c pr3 pr3b VDD sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpr3s4 pr3d pr3 pr3c VDD sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpr3s5 pr3e pr3 pr3d VDD sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpr3s6 IPR pr3 pr3e VDD sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCpr3 pr3 VDD sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 ; holds the gate line against supply steps

* the non-inverting side's gate line, a second 16 pA stack
XMpr4s1 pr4a pr3 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 6 in series into IPRP, as into IPR
XMpr4s2 pr4b pr3 pr4a VDD sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpr4s3 pr4c pr3 pr4b VDD sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpr4s4 pr4d pr3 pr4c VDD sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpr4s5 pr4e pr3 pr4d VDD sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpr4s6 IPRP pr3 pr4e VDD sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* middle-node sink line
* Two more 16 pA stacks feed a diode of two strings of two long units in series, so the
* sinks in lna copy half its current and the line charges its gate load in time at power-up.
XMpr5s1 pr5a pr3 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 6 in series into VIS, as into IPR
XMpr5s2 pr5b pr3 pr5a VDD sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpr5s3 pr5c pr3 pr5b VDD sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpr5s4 pr5d pr3 pr5c VDD sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpr5s5 pr5e pr3 pr5d VDD sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpr5s6 VIS pr3 pr5e VDD sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpr6s1 pr6a pr3 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 6 in series into VIS, as into IPR
XMpr6s2 pr6b pr3 pr6a VDD sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpr6s3 pr6c pr3 pr6b VDD sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpr6s4 pr6d pr3 pr6c VDD sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpr6s5 pr6e pr3 pr6d VDD sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpr6s6 VIS pr3 pr6e VDD sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsd1 VIS VIS sd1 VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; upper, as the sink's upper unit
XMsd2 sd1 VIS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lower
XMsd3 VIS VIS sd2 VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsd4 sd2 VIS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* power-up charge of the IPR line
* At 16 pA the last stack takes about 25 ms to lift IPR and its 0.4 pF from VSS to one
* replica Vgs above VCM. While RST_N is low, an nMOS follower lifts the line toward half a
* replica unit's Vgs at 10 nA above VCM, which stays below IPR's own level at every corner,
* and the 16 pA carries it the rest of the way, so the line never passes its level. In
* operation IPR sits above that point, so a reset leaves the line alone. When RST_N is
* high the follower's gate is held at VSS and only its source diffusion stays on IPR;
* every node of the branch is then held by a conducting device, so the operating point
* has no floating node.
XMpcu gf1 pr1 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; one diode unit of the pr1 mirror, about 10 nA
XMpce gf RST_N gf1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; enable, on while RST_N is low
XMpcr gf gf VCM VSS sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; replica unit at 10 nA, its gate at VCM plus that Vgs
XMpcg gf RST_N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; holds the follower's gate at VSS while RST_N is high
XMpcf VDD gf IPR VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; follower, narrow for a small diffusion on IPR
XMpcfp VDD gf IPRP VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; same for IPRP

* common-mode reference
* The replica runs the amplifier input device's current density, so VCM follows the input
* pair's Vsg over corners, and the poly drop keeps the tail 0.18 V clear of VDD. The branch
* runs at 0.5 uA because ARST ties each 10 pF amplifier input to VCM: at 100 nA the 1.8 M
* source took 20 us to recover from that charge, and the release froze the lag as offset.
XMcm1 cmtop cmtop VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=0.8 ad=11.6 as=11.6 pd=81.6 ps=81.6 ; input device replica, 0.5 uA
XRcm cmtop VCM VSS sky130_fd_pr__res_high_po W=0.35 L=358 ; 360 k, 0.18 V
XMcm2 VCM VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit N
XMcm3 VCM VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit N
XMcm4 VCM VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit N
XMcm5 VCM VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit N
XMcm6 VCM VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit N
XCcm VCM VSS sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 m=5 ; 0.5 pF
Cwcm VCM VSS 30f ; estimated wire load

* clear levels, VCM - 50 mV and VCM + 50 mV
* Each level is a two-stage servo on VCM. Its input pair has more units on the VCM side, so
* in weak inversion it balances with the level n*UT*ln(units) away from VCM (45 to 54 mV).
* A clear dumps up to 2 pC of hold charge onto a level, always the same way: PEAK pushes
* VCLP up and TROUGH pulls VCLT down. Each level therefore has a strong device for that
* direction and only a weak one for the other, so about 40 nA holds both. A cap on each
* pair's tail keeps the fast clear step from reaching VCM through the pair's gates.

* VCLP servo, pMOS pair 3:1
XMpt1 pt1 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; tail, two long units in series for about 4.5 nA
XMpt2 ptail VBP pt1 VDD sky130_fd_pr__pfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpa1 pgate VCM ptail VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; VCM side, 3 units against 1 for the offset
XMpa2 pgate VCM ptail VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpa3 pgate VCM ptail VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpb pmir VCLP ptail VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; level side, 4 um2 units for a few mV of offset
XMpd pmir pmir VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; mirror load
XMpm pgate pmir VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matched to XMpd

* VCLP sink
* The Miller cap ties the sink's gate to VCLP, so a clear step lifts the gate with VCLP and
* the sink's current grows exponentially until the charge is gone. The servo only sets the
* DC level.
XMps VCLP pgate VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; wide for the few uA of a clear step
XMpu1 VCLP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak pull-up, two units for 17 nA, sets the sink's gm for phase margin
XMpu2 VCLP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCpc VCLP pgate sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 m=15 ; 1.5 pF Miller, 50 deg or more with a hold on the level
XCpt ptail VDD sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 m=2 ; 0.2 pF
XCclp VCLP VSS sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 m=5 ; 0.5 pF
Cwclp VCLP VSS 10f ; estimated wire load

* VCLT servo, nMOS pair 4:1
XMnt1 nt1 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; tail, three long units in series for about 4 nA
XMnt2 nt2 VBN nt1 VSS sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnt3 ntail VBN nt2 VSS sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMna1 nmir VCM ntail VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; VCM side, 4 units against 1 for the offset
XMna2 nmir VCM ntail VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMna3 nmir VCM ntail VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMna4 nmir VCM ntail VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMnb ngate VCLT ntail VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; level side
XMnd nmir nmir VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; mirror load
XMnm ngate nmir VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matched to XMnd

* VCLT follower
* The follower's gate sits on 2 pF, which is the servo's dominant pole, so a clear step
* opens the follower's Vgs directly.
XMnf VDD ngate VCLT VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; wide for the few uA of a clear step
XMnk1 nk1 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; weak sink, 14 nA
XMnk2 VCLT VBN nk1 VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCng ngate VSS sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 m=20 ; 2 pF, 64 deg or more with a hold on the level
XCnt ntail VSS sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 m=2 ; 0.2 pF
XCclt VCLT VSS sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 m=5 ; 0.5 pF
Cwclt VCLT VSS 10f ; estimated wire load

* peak rectifier gate
* The 1.2 M drop puts the peak rectifier's source at 1 nA about 0.37 V below VDD. The output
* source and its cascode, which also takes VRP, need that much to stay saturated, and the
* full-range hold still blocks by more than 0.4 V at ff_hot.
XMrp1 VRP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit N
XRrp rptop VRP VSS sky130_fd_pr__res_high_po W=0.35 L=1200 ; 1.2 M, 0.12 V
XMrp2 rptop rptop VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; replica at 100x density
XCrp VRP VDD sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9
Cwrp VRP VSS 10f ; estimated wire load

* trough rectifier gate
XMrn1 VRN VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit P
XMrn2 VRN VRN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=6 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; W=1 L=1 rectifier source 0.25 V at 1 nA
XCrn VRN VSS sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9
Cwrn VRN VSS 10f ; estimated wire load

.ends bias
