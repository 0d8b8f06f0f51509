* adapt_dac: two coarse-fine string DACs about VCM, V = VCM + (code - 128) x 0.1 mV

.subckt adapt_dac VDD VSS VCM VBP VBN ADAPT D7 D6 D5 D4 D3 D2 D1 D0 D7N D6N D5N D4N D3N D2N D1N D0N
+ T7 T6 T5 T4 T3 T2 T1 T0 T7N T6N T5N T4N T3N T2N T1N T0N VD VT

* mode input
* The code lines come from the logic in both polarities and drive the switch gates as they
* are. Buffering them here took 68 devices, a quarter of the block.
Xbadapt ADAPT adapt_true adapt_bar VDD VSS adapt_dac_buffer

* centre follower
* The string hangs from a follower of VCM, not from VCM itself. Tied straight to VCM, every
* coarse code change kicked the amplifier's reference by 22 mV for a few ns and 0.8 mV for
* 1 us, and the source and sink mismatch moved it by 0.7 mV. The follower's offset only
* moves the DAC's centre, which the trackers do not see. With ADAPT low the follower is off
* and a switch holds the centre on VCM, so the string and both outputs stay defined.
XMftail ftail VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; two units P, 200 nA, so 1/gm is near 330 k
XMfon ftail_on adapt_bar ftail VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; off with ADAPT low
XMfin fleft VCM ftail_on ftail_on sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; weak inversion for gm
XMfout centre centre ftail_on ftail_on sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; twin of XMfin, output in unity feedback
XMfm1 fleft fleft VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror load
XMfm2 centre fleft VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror load
XMhold centre adapt_bar VCM VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; centre on VCM with ADAPT low
XMfpark ftail_on adapt_bar centre VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; parks the follower's sources and well on the centre with ADAPT low, where they floated at ss_cold

* string current source
* One unit P, the same device as bias's diode on VBP. Its mismatch against the sink now
* flows into the follower.
XMsrc source VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit P, 100 nA
XMentop source adapt_true tap16 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; enable on the drain side, where its drop does not move the current

* string current sink
XMsnk1 sink VBN snk1 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit N, two strings of two in series like bias's reference diode, four times the area
XMsnk2 snk1 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsnk3 sink VBN snk2 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsnk4 snk2 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMenbot tap0 adapt_true sink VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; enable, as XMentop

* coarse string, 16 units of 16 k, 1.6 mV each at 100 nA, middle tap on the follower
XRc0 tap0 tap1 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=15.1 ; 16 k
XRc1 tap1 tap2 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=15.1
XRc2 tap2 tap3 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=15.1
XRc3 tap3 tap4 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=15.1
XRc4 tap4 tap5 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=15.1
XRc5 tap5 tap6 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=15.1
XRc6 tap6 tap7 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=15.1
XRc7 tap7 centre VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=15.1
XRc8 centre tap9 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=15.1
XRc9 tap9 tap10 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=15.1
XRc10 tap10 tap11 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=15.1
XRc11 tap11 tap12 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=15.1
XRc12 tap12 tap13 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=15.1
XRc13 tap13 tap14 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=15.1
XRc14 tap14 tap15 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=15.1
XRc15 tap15 tap16 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=15.1

* selectors
Xseld tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 centre tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ VD D7 D7N D6 D6N D5 D5N D4 D4N
+ D3 D3N D2 D2N D1 D1N D0 D0N VSS adapt_dac_selector
Xselt tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 centre tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ VT T7 T7N T6 T6N T5 T5N T4 T4N
+ T3 T3N T2 T2N T1 T1N T0 T0N VSS adapt_dac_selector

.ends adapt_dac

* input buffer, true and complement gate lines
* Each line drives at most 16 switch gates (about 0.2 pF). L=0.5 keeps the 17 buffers' leakage
* with ADAPT low to well under 1 nA at ff and 70 C, where minimum devices drew 34 nA.
.subckt adapt_dac_buffer IN TRUE BAR VDD VSS
XMp1 BAR IN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; long, low leakage when hot
XMn1 BAR IN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; long, low leakage when hot
XMp2 TRUE BAR VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; long, low leakage when hot
XMn2 TRUE BAR VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; long, low leakage when hot
.ends adapt_dac_buffer

* 2:1 switch, IN1 when SEL is high
* nMOS alone: at ss, 1.62 V and 0 C a switch near 0.76 V keeps about 0.1 V of overdrive,
* which is enough for the wide devices below, and a pMOS there conducts nothing.
.subckt adapt_dac_switch OUT IN0 IN1 SEL SEL_BAR VSS w=2
XMn0 OUT SEL_BAR IN0 VSS sky130_fd_pr__nfet_01v8 W={w} L=0.15 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
XMn1 OUT SEL IN1 VSS sky130_fd_pr__nfet_01v8 W={w} L=0.15 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
.ends adapt_dac_switch

* 4-bit switch tree, least significant bit at the taps
.subckt adapt_dac_tree IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 IN8 IN9 IN10 IN11 IN12 IN13 IN14 IN15 OUT
+ B3 B3_BAR B2 B2_BAR B1 B1_BAR B0 B0_BAR VSS w=2
Xs0 first0 IN0 IN1 B0 B0_BAR VSS adapt_dac_switch w={w}
Xs1 first1 IN2 IN3 B0 B0_BAR VSS adapt_dac_switch w={w}
Xs2 first2 IN4 IN5 B0 B0_BAR VSS adapt_dac_switch w={w}
Xs3 first3 IN6 IN7 B0 B0_BAR VSS adapt_dac_switch w={w}
Xs4 first4 IN8 IN9 B0 B0_BAR VSS adapt_dac_switch w={w}
Xs5 first5 IN10 IN11 B0 B0_BAR VSS adapt_dac_switch w={w}
Xs6 first6 IN12 IN13 B0 B0_BAR VSS adapt_dac_switch w={w}
Xs7 first7 IN14 IN15 B0 B0_BAR VSS adapt_dac_switch w={w}
Xs8 second0 first0 first1 B1 B1_BAR VSS adapt_dac_switch w={w}
Xs9 second1 first2 first3 B1 B1_BAR VSS adapt_dac_switch w={w}
Xs10 second2 first4 first5 B1 B1_BAR VSS adapt_dac_switch w={w}
Xs11 second3 first6 first7 B1 B1_BAR VSS adapt_dac_switch w={w}
Xs12 third0 second0 second1 B2 B2_BAR VSS adapt_dac_switch w={w}
Xs13 third1 second2 second3 B2 B2_BAR VSS adapt_dac_switch w={w}
Xs14 OUT third0 third1 B3 B3_BAR VSS adapt_dac_switch w={w}
.ends adapt_dac_tree

* fine string, 16 units of 100 k, 100 coarse units in all
.subckt adapt_dac_fine BOTTOM F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 TOP VSS
XRf0 BOTTOM F1 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=100 ; 100 k, 1 nA across a segment
XRf1 F1 F2 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=100
XRf2 F2 F3 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=100
XRf3 F3 F4 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=100
XRf4 F4 F5 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=100
XRf5 F5 F6 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=100
XRf6 F6 F7 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=100
XRf7 F7 F8 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=100
XRf8 F8 F9 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=100
XRf9 F9 F10 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=100
XRf10 F10 F11 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=100
XRf11 F11 F12 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=100
XRf12 F12 F13 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=100
XRf13 F13 F14 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=100
XRf14 F14 F15 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=100
XRf15 F15 TOP VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=100
.ends adapt_dac_fine

* one selector: coarse taps j and j+1 from the top four bits, fine tap from the low four
* The coarse trees carry the fine string's 1 nA, so their switches are W=8: four in series
* stay near 11 k at ss_cold, about 0.7 % of the fine string. The fine tree carries no DC
* current and only adds to the output resistance.
.subckt adapt_dac_selector C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15 C16 OUT
+ B7 B7_BAR B6 B6_BAR B5 B5_BAR B4 B4_BAR B3 B3_BAR B2 B2_BAR B1 B1_BAR B0 B0_BAR VSS
Xlow C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15 low
+ B7 B7_BAR B6 B6_BAR B5 B5_BAR B4 B4_BAR VSS adapt_dac_tree w=8
Xhigh C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15 C16 high
+ B7 B7_BAR B6 B6_BAR B5 B5_BAR B4 B4_BAR VSS adapt_dac_tree w=8
Xfine low f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 high VSS adapt_dac_fine
Xpick low f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 OUT
+ B3 B3_BAR B2 B2_BAR B1 B1_BAR B0 B0_BAR VSS adapt_dac_tree w=2
.ends adapt_dac_selector
