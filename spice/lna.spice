* lna: capacitive-feedback amplifier, AOUT - VCM = -100 (IN - INREF)

.subckt lna VDD VSS IN INREF CTB ARST AOUT VCM VBN VBP VCN VCP IPR IPRP VIS

* input, feedback and test capacitors
* The switched Ct sits on the non-inverting input, so the test step raises AOUT and the
* pseudo-resistor returns it on its slow branch.
XCINM inm IN sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 m=206 ; Cin, trimmed for the pseudo-resistors' share of Cf
XCINP inp INREF sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 m=206 ; Cin, trimmed for the pseudo-resistors' share of Cf
XCFM inm AOUT sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 m=2 ; Cf
XCFP inp VCM sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 m=2 ; Cf
XCTP inp CTB sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 m=2 ; Ct, test step
XCTM inm VSS sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 m=2 ; Ct twin, matches the common mode

* load
XCL AOUT VSS sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 m=12 ; 1.2 pF with the detector inputs, high corner near 7 kHz

* pseudo-resistors
* Each side's pseudo-resistor is two units in anti-series with their sources joined on a
* middle node, in an isolated p-well tied to that node, so the body rides with the source.
* Replica units in the same well, their sources on the middle node, take the gate line's
* current from bias and hold the units' Vgs. Body and gate then both follow the middle
* node, and the pair conducts I0*tanh(V/2UT) either way, with I0 the unit's current at the
* replica's Vgs. The replica current leaves the middle node through a matched sink on VIS.
* The junctions from the inputs and AOUT to the well sit near zero bias, so they hardly
* leak, and the deep n-well under each well follows its middle node.
XPRAM inm IPR prm prm sky130_fd_pr__nfet_01v8 W=1.1 L=20 ad=0.32 as=0.32 pd=2.78 ps=2.78 ; 22 um2: f_L matching, against the share of Cf
XPRBM AOUT IPR prm prm sky130_fd_pr__nfet_01v8 W=1.1 L=20 ad=0.32 as=0.32 pd=2.78 ps=2.78 ; same unit, anti-series
XPRAP inp IPRP prp prp sky130_fd_pr__nfet_01v8 W=1.1 L=20 ad=0.32 as=0.32 pd=2.78 ps=2.78 ; same unit
XPRBP VCM IPRP prp prp sky130_fd_pr__nfet_01v8 W=1.1 L=20 ad=0.32 as=0.32 pd=2.78 ps=2.78 ; same unit, anti-series

* replicas
* Two strings of two units in series a side carry the 16 pA of the side's gate line. A string
* is a W/L of 1/40 and a pair's unit 1.1/20, so I0 is 2.2 times 8 pA, about 17.6 pA, and the
* pair's small-signal conductance is I0/2UT. The gate line rides on the middle node through
* the replicas, so Vgs holds while the middle node swings.
XREPM1 IPR IPR rm1 prm sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; two strings of two units in series
XREPM2 rm1 IPR prm prm sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XREPM3 IPR IPR rm2 prm sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XREPM4 rm2 IPR prm prm sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XREPP1 IPRP IPRP rp1 prp sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same
XREPP2 rp1 IPRP prp prp sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XREPP3 IPRP IPRP rp2 prp sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XREPP4 rp2 IPRP prp prp sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCMM VDD prm VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 50 fF gate cap to VDD, so the units' own capacitance stops short of Cf and the pair stays odd
XCMP VDD prp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same

* well followers
* Each p-well sits in its own deep n-well, about 0.2 pF across that junction. Tied to VCM
* it would hold the middle node and undo the pair's symmetry, so a 5 nA follower drives
* each deep n-well at its middle node's level instead.
XBTM btm VBP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; tail, about 5 nA
XBAM bdm prm btm btm sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; input on the middle node
XBBM WM WM btm btm sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; output fed back
XBDM bdm bdm VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; mirror diode
XBOM WM bdm VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; mirror output
XBTP btp VBP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same for the other side
XBAP bdp prp btp btp sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBBP WP WP btp btp sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBDP bdp bdp VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBOP WP bdp VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* middle-node sinks
* Two long units in series, as bias's diode on VIS, so the sink's lower device sees the
* diode's own Vds and the copy holds at the middle node's level.
XSKM1 prm VIS skm VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; upper
XSKM2 skm VIS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lower
XSKP1 prp VIS skp VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; upper
XSKP2 skp VIS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lower

* reset switches
* Each switch is a transmission gate. The pMOS half's p+ junction leaks into the OTA input
* and cancels part of what the n+ junctions there draw, which is a share of I_PR at 70 C.
XRSTM inm rst AOUT VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; small, little release charge
XRSTMP inm arstb AOUT VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; small, little release charge
XRSTP inp rst VCM VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; small, little release charge
XRSTPP inp arstb VCM VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; small, little release charge

* ARST inverters
XINV1P arstb ARST VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; minimum
XINV1N arstb ARST VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
XINV2P rst arstb VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; minimum
XINV2N rst arstb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum

* tail, 1.0 uA
XTAIL0 tail VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit P
XTAIL1 tail VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit P
XTAIL2 tail VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit P
XTAIL3 tail VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit P
XTAIL4 tail VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit P
XTAIL5 tail VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit P
XTAIL6 tail VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit P
XTAIL7 tail VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit P
XTAIL8 tail VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit P
XTAIL9 tail VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit P

* input pair, W/L = 400/1 each, one well per device tied to the tail
* Each device is one instance of eight fingers, because copies made with m share a single
* mismatch draw of one finger's area.
XINM foldm inm tail tail sky130_fd_pr__pfet_01v8 W=400 L=1 nf=8 ad=116 as=116 pd=804.64 ps=804.64 ; weak inversion, 400 um2 for 1/f and offset
XINP foldp inp tail tail sky130_fd_pr__pfet_01v8 W=400 L=1 nf=8 ad=116 as=116 pd=804.64 ps=804.64 ; matched to XINM

* folding sinks, 0.7 uA a side
* Plain unit N sinks on VBN would put about 20 uV rms at the input (their weak-inversion
* gm and small-area 1/f). We degenerate each sink with 70 mV of poly instead and bias it
* from its own replica at 1/7 of the current, so the sink tracks the poly over corners.
XSINKM foldm sinkgate sinkm VSS sky130_fd_pr__nfet_01v8 W=42 L=12 nf=7 ad=12.18 as=12.18 pd=88.06 ps=88.06 ; large area for 1/f
XSINKP foldp sinkgate sinkp VSS sky130_fd_pr__nfet_01v8 W=42 L=12 nf=7 ad=12.18 as=12.18 pd=88.06 ps=88.06 ; matched to XSINKM
XRSINKM sinkm VSS VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=100 ; 100 k, 70 mV
XRSINKP sinkp VSS VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=100 ; 100 k, 70 mV

* sink reference, 0.1 uA
XREFP sinkgate VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit P
XREFN sinkgate sinkgate ref0 VSS sky130_fd_pr__nfet_01v8 W=6 L=12 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; one sink finger
XRREF0 ref0 ref1 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=100 ; seven sink units
XRREF1 ref1 ref2 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=100
XRREF2 ref2 ref3 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=100
XRREF3 ref3 ref4 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=100
XRREF4 ref4 ref5 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=100
XRREF5 ref5 ref6 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=100
XRREF6 ref6 VSS VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=100

* nMOS cascodes, 0.2 uA
XCASNM AOUT VCN foldm VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; VCN reference density
XCASNP mirror VCN foldp VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; VCN reference density

* pMOS cascode mirror, gates on the diode side's cascode drain
XCASPM AOUT VCP topm VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; VCP reference density
XCASPP mirror VCP topp VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; VCP reference density
XTOPM topm mirror VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; low gm, large area
XTOPP topp mirror VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; low gm, large area

.ends lna
