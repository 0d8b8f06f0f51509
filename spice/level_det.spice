* level_det: continuous comparator with hysteresis (LVL) and clocked comparator (ABOVE) sharing one input device on IN

.subckt level_det VDD VSS IN THR VT VD ADAPT CLK LVL ABOVE VBN VBP

* mode and clock inputs
* ADAPT_B and ADAPT drive only the reference switches and XMREF's cascode pair. The clocked logic
* and the enables take ENABLE_B, so their edges do not couple through the switch gates onto VD
* and REF.
XMADAPTBP adapt_b ADAPT VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; long, low leakage when hot
XMADAPTBN adapt_b ADAPT VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; long, low leakage when hot
XMADAPTP adapt adapt_b VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; long, low leakage when hot
XMADAPTN adapt adapt_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; long, low leakage when hot
XMENABLEP enable_b adapt VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; long, low leakage when hot
XMENABLEN enable_b adapt VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; long, low leakage when hot

* clock gate
* SAMPLE is CLK inverted while ADAPT is high and stays low in the fixed mode, which leaves
* the clocked path parked in reset with its latch holding. The path resets in the first half
* of a cycle, while V_D settles on its new code, and decides in the second, so the decision
* is taken at CLK's rising edge. CLK goes straight into this NOR, so in the fixed mode no
* node of the block follows the clock.
XMGATEP1 gate1 CLK VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; series pair of the NOR
XMGATEP2 sample enable_b gate1 VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; series pair of the NOR
XMGATEN1 sample CLK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; long, low leakage when hot
XMGATEN2 sample enable_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; long, low leakage when hot
XMSAMPLEBP sample_b sample VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; drives the latch switches
XMSAMPLEBN sample_b sample VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; drives the latch switches

* reset timing
* The reset switch follows SAMPLE_B through two slow inverters, so it closes only after the
* master latch has taken its decision, and its gate ramps over some tens of ns to keep the
* charge it releases onto XD small.
XMDELAYP delayed sample_b VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; long, delay
XMDELAYN delayed sample_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; long, delay
XMRESETP reset delayed VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; long, slow edge on the switch
XMRESETN reset delayed VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; long, slow edge on the switch

* reference selection
XMTHRN thrgate adapt_b THR VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; THR to XMTHR in the fixed mode
XMTHRP thrgate adapt THR VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; THR to XMTHR in the fixed mode
XMTHROFF thrgate adapt_b VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; turns XMTHR off in the adaptive mode
XMREFTHRN ref adapt_b THR VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; THR to XMREF in the fixed mode
XMREFTHRP ref adapt THR VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; THR to XMREF in the fixed mode
XMVTN ref adapt VT VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; VT to XMREF in the adaptive mode
XMVTP ref adapt_b VT VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; VT to XMREF in the adaptive mode
XMVDN gated adapt VD VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; VD to XMDATA in the adaptive mode
XMVDP gated adapt_b VD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; VD to XMDATA in the adaptive mode
XMVDOFF gated adapt VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; turns XMDATA off in the fixed mode

* tail
XMTAIL tail VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit P, 100 nA

* input stage
* The inputs share one n-well tied to the tail. In weak inversion each of them carries the
* tail current in proportion to W/L times exp of its own gate, so each comparison against
* the copy of XMIN's current is independent of the other devices.
* In the fixed mode XMIN meets XMTHR, its twin, so their currents at one gate voltage are
* equal at every corner and temperature and LVL's trip stays on THR. A reference of another
* length falls in another model bin and tracks XMIN's threshold in neither. XMREF's share
* of the tail goes to VSS then and does not enter the comparison.
* In the adaptive mode XMREF and XMDATA have the W/L of XMIN on 25 times its area, so their
* mismatch, which is all the residual between LVL and ABOVE sees of the input stage, stays
* off IN. Their ratio to XMIN drifts with the corner, but it moves the clocked trip and
* LVL's alike, so V_T's height above the median does not see it.
XMIN ina IN tail tail sky130_fd_pr__pfet_01v8 W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; as the old pair, keeps IN's load
XMTHR inth thrgate tail tail sky130_fd_pr__pfet_01v8 W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; twin of XMIN
XMREF inr ref tail tail sky130_fd_pr__pfet_01v8 W=200 L=5 ad=58 as=58 pd=400.58 ps=400.58 ; W/L of XMIN, 0.27 mV against XMDATA
XMDATA ind gated tail tail sky130_fd_pr__pfet_01v8 W=200 L=5 ad=58 as=58 pd=400.58 ps=400.58 ; W/L of XMIN, 0.27 mV against XMREF

* cascodes
* Each input drain sits on a small pMOS cascode with its gate on VSS, so the swings of RIGHT
* and XD do not reach the tail well through the drain junctions of the input devices.
* In the fixed mode XMREF stays on THR, and its cascode pair steers its current to VSS.
* A gate parked on VDD would take a 1 V step on its 1.4 pF at each rise of ADAPT and kick
* AOUT through the tail, and one on V_T would tie the tail to VCM through the DAC.
XMCASIN left VSS ina VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same drain level as the other inputs
XMCASTHR right VSS inth VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; isolates RIGHT from the tail
XMCASREF right adapt_b inr VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; XMREF to RIGHT in the adaptive mode
XMDUMPREF VSS adapt inr VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; XMREF to VSS in the fixed mode
XMCASDATA xd VSS ind VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; isolates XD from the tail

* load mirror
* Diode and copies are stacks of four, long for matching. In the fixed mode the diode is
* the copies' width, since XMTHR carries XMIN's current. XMREF and XMDATA carry about 1/1.65
* of XMIN's current at one gate voltage, so in the adaptive mode a second stack joins the
* diode and makes it that much wider. The copy on RIGHT is slightly short of the diode and
* of the copy on XD, and the hysteresis leg adds 5 % while LVL is low.
XMDIODE1 left left diode1 VSS sky130_fd_pr__nfet_01v8 W=16.1 L=8 ad=4.67 as=4.67 pd=32.78 ps=32.78 ; takes XMIN's current, width centres LVL's window on THR
XMDIODE2 diode1 left diode2 VSS sky130_fd_pr__nfet_01v8 W=16.1 L=8 ad=4.67 as=4.67 pd=32.78 ps=32.78
XMDIODE3 diode2 left diode3 VSS sky130_fd_pr__nfet_01v8 W=16.1 L=8 ad=4.67 as=4.67 pd=32.78 ps=32.78
XMDIODE4 diode3 left VSS VSS sky130_fd_pr__nfet_01v8 W=16.1 L=8 ad=4.67 as=4.67 pd=32.78 ps=32.78
XMDIODEA1 left left diodea1 VSS sky130_fd_pr__nfet_01v8 W=10.7 L=8 ad=3.1 as=3.1 pd=21.98 ps=21.98 ; with XMDIODE, the adaptive ratio of one 26.5 um stack
XMDIODEA2 diodea1 left diodea2 VSS sky130_fd_pr__nfet_01v8 W=10.7 L=8 ad=3.1 as=3.1 pd=21.98 ps=21.98
XMDIODEA3 diodea2 left diodea3 VSS sky130_fd_pr__nfet_01v8 W=10.7 L=8 ad=3.1 as=3.1 pd=21.98 ps=21.98
XMDIODEA4 diodea3 left diodea4 VSS sky130_fd_pr__nfet_01v8 W=10.7 L=8 ad=3.1 as=3.1 pd=21.98 ps=21.98
XMDIODESW diodea4 adapt VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; tens of uV at 25 nA
XMCOPYR1 right left copyr1 VSS sky130_fd_pr__nfet_01v8 W=15.9 L=8 ad=4.61 as=4.61 pd=32.38 ps=32.38 ; short of XMCOPYD
XMCOPYR2 copyr1 left copyr2 VSS sky130_fd_pr__nfet_01v8 W=15.9 L=8 ad=4.61 as=4.61 pd=32.38 ps=32.38
XMCOPYR3 copyr2 left copyr3 VSS sky130_fd_pr__nfet_01v8 W=15.9 L=8 ad=4.61 as=4.61 pd=32.38 ps=32.38
XMCOPYR4 copyr3 left VSS VSS sky130_fd_pr__nfet_01v8 W=15.9 L=8 ad=4.61 as=4.61 pd=32.38 ps=32.38
XMCOPYD1 xd left copyd1 VSS sky130_fd_pr__nfet_01v8 W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 0.25 mV against XMCOPYR
XMCOPYD2 copyd1 left copyd2 VSS sky130_fd_pr__nfet_01v8 W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMCOPYD3 copyd2 left copyd3 VSS sky130_fd_pr__nfet_01v8 W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMCOPYD4 copyd3 left VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58

* hysteresis
* The leg is steered to RIGHT while LVL is low and to VDD while LVL is high. It never
* touches the diode, so the clocked comparison does not move with LVL.
XMHYS1 steer left hys1 VSS sky130_fd_pr__nfet_01v8 W=0.76 L=8 ad=0.22 as=0.22 pd=2.1 ps=2.1 ; 5 % of XMCOPYD, sets the hysteresis
XMHYS2 hys1 left hys2 VSS sky130_fd_pr__nfet_01v8 W=0.76 L=8 ad=0.22 as=0.22 pd=2.1 ps=2.1
XMHYS3 hys2 left hys3 VSS sky130_fd_pr__nfet_01v8 W=0.76 L=8 ad=0.22 as=0.22 pd=2.1 ps=2.1
XMHYS4 hys3 left VSS VSS sky130_fd_pr__nfet_01v8 W=0.76 L=8 ad=0.22 as=0.22 pd=2.1 ps=2.1
XMSTEERL VDD LVL steer VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; on while LVL high
XMSTEERR right inverted steer VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; on while LVL low

* edge feedback
* The gate of this device follows LVL and its channel dumps charge onto the
* high-impedance node in the direction of the edge. It outweighs the opposing
* kicks of XMGAIN's Miller capacitance and the steering switches, which on
* their own let LVL chatter on a slow crossing.
XMKICK right buffered right VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; about 7 fC per edge

* second stage
XMGAIN stage right VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; current density of the copies at 50 nA
XMSRC stage VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit P

* output inverters
* The first inverter is long and weak because its input slews at 100 nA, which
* bounds the crowbar current. The last one gives LVL its sharp edge.
XMBUFP buffered stage VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; long, limits crowbar current
XMBUFN buffered stage VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; long, limits crowbar current
XMINVP inverted buffered VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; small, fans out to two gates
XMINVN inverted buffered VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; small, fans out to two gates
XMOUTP LVL inverted VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives 20 fF in a few ns
XMOUTN LVL inverted VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; drives 20 fF in a few ns

* clocked preamplifier
* While SAMPLE is low, XMZERO holds XD on the diode XMCLAMP, which takes whatever XMDATA
* and its copy do not balance. When SAMPLE rises XD integrates that difference for the
* current code alone and XMAMP amplifies it. XMCLAMP's level moves only a few mV with the
* previous code, and about 4 % of the previous code's overdrive reaches the next decision.
* Clamping XD on XMAMP itself stored the previous code's imbalance in XMAMP's bias and
* made every decision relative to the last one.
XMZERO zero reset xd VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, least charge on XD
XMCLAMP zero zero VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; twin of XMAMP, sets XD's start level
XMCLAMPSRC zero VBP clampsrc VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; quarter unit P, 25 nA
XMCLAMPEN clampsrc enable_b VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; off in the fixed mode
XMAMP amplified xd VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; twin of XMCLAMP, small to keep XD light
XMAMPSRC amplified VBP ampsrc VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; quarter unit P, 25 nA
XMAMPEN ampsrc enable_b VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; off in the fixed mode
XMAMPOFF amplified enable_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; holds AMPLIFIED low in the fixed mode, where nothing else drives it

* decision stage
XMDECIDE decided amplified VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; current density of XMAMP
XMDECSRC decided VBP decsrc VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; quarter unit P, 25 nA
XMDECEN decsrc enable_b VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; off in the fixed mode
XMDECOFF decided enable_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; holds DECIDED low in the fixed mode
XMINDOFF ind enable_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; holds IND low in the fixed mode, where XMDATA is off and the node floated at ss_cold

* master latch
* The latch sits behind XMDECIDE, so the charge it holds never reaches AMPLIFIED or XD when
* it opens again. Its forward inverter is starved to 25 nA because DECIDED passes slowly
* through mid-rail while the latch is open.
XMPASSN master sample decided VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; open while SAMPLE high
XMPASSP master sample_b decided VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; open while SAMPLE high
XMLATCHN master_b master VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; long, against its starved pull-up
XMLATCHSRC master_b VBP latchsrc VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; quarter unit P, 25 nA
XMLATCHOFF master_b enable_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; parks the latch in the fixed mode, where MASTER_B has no pull-up
XMLATCHEN latchsrc enable_b VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; off in the fixed mode
XMFBP1 fbp master_b VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; long, low leakage when hot
XMFBP2 master sample fbp VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; clocked, off while SAMPLE high
XMFBN2 master sample_b fbn VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; clocked, off while SAMPLE high
XMFBN1 fbn master_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; long, low leakage when hot

* output hold
XMHOLDINN slave sample_b master_b VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; open while SAMPLE low
XMHOLDINP slave sample master_b VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; open while SAMPLE low
XMHOLDP held slave VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; long, low leakage when hot
XMHOLDN held slave VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; long, low leakage when hot
XMKEEPP1 keepp held VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; long, low leakage when hot
XMKEEPP2 slave sample_b keepp VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; clocked, off while SAMPLE low
XMKEEPN2 slave sample keepn VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; clocked, off while SAMPLE low
XMKEEPN1 keepn held VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; long, low leakage when hot
XMABOVEP ABOVE slave VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; drives the 5 fF bridge
XMABOVEN ABOVE slave VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; drives the 5 fF bridge

* estimated wire loads
CWTAIL tail VSS 2f
CWLEFT left VSS 2f
CWDIODEA diodea4 VSS 1f
CWRIGHT right VSS 2f
CWXD xd VSS 2f
CWSTAGE stage VSS 2f
CWSTEER steer VSS 1f
CWBUFFERED buffered VSS 1f
CWINVERTED inverted VSS 1f
CWREF ref VSS 5f
CWTHRGATE thrgate VSS 2f
CWGATED gated VSS 5f
CWAMPLIFIED amplified VSS 1f
CWZERO zero VSS 1f
CWMASTER master VSS 1f
CWDECIDED decided VSS 1f
CWMASTERB master_b VSS 1f
CWSLAVE slave VSS 1f

.ends level_det
