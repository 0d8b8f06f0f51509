* level_det: continuous-time comparator with hysteresis, LVL high while IN is above THR

.subckt level_det VDD VSS IN THR LVL VBN VBP

* tail
XMTAIL tail VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit P, 100 nA

* input pair
* The pair shares one n-well tied to its source, which keeps Vsg low at the top of the VCM window.
XMIN1 left IN tail tail sky130_fd_pr__pfet_01v8 W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; weak inversion, low Vsg, 0.9 mV offset sigma
XMIN2 right THR tail tail sky130_fd_pr__pfet_01v8 W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; weak inversion, low Vsg, 0.9 mV offset sigma

* load mirror
XMLOAD1 left left VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; weak inversion, matched to XMLOAD2
XMLOAD2 right left VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; weak inversion, matched to XMLOAD1

* hysteresis
* A small leg of the load mirror is steered to the right side while LVL is low
* and to the left side while LVL is high. It tilts the mirror ratio by about 3 %,
* which moves the trip point by about 1 mV either way.
XMHYS steer left VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; long and narrow, sets the 2 mV hysteresis
XMSTEERL left LVL steer VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; on while LVL high
XMSTEERR right inverted steer VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; on while LVL low

* edge feedback
* The gate of this device follows LVL and its channel dumps charge onto the
* high-impedance node in the direction of the edge. It outweighs the opposing
* kicks of XMGAIN's Miller capacitance and the steering switches, which on
* their own let LVL chatter on a slow crossing.
XMKICK right buffered right VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; about 7 fC per edge

* second stage
XMGAIN stage right VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; half of XMLOAD2 per square, 0.1 mV systematic offset
XMSRC stage VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit P, off while LVL low

* output inverters
* The first inverter is long and weak because its input slews at 100 nA, which
* bounds the crowbar current. The last one gives LVL its sharp edge.
XMBUFP buffered stage VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; long, limits crowbar current
XMBUFN buffered stage VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; long, limits crowbar current
XMINVP inverted buffered VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; small, fans out to two gates
XMINVN inverted buffered VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; small, fans out to two gates
XMOUTP LVL inverted VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives 20 fF in a few ns
XMOUTN LVL inverted VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; drives 20 fF in a few ns

* estimated wire loads
CWTAIL tail VSS 2f
CWLEFT left VSS 2f
CWRIGHT right VSS 2f
CWSTAGE stage VSS 2f
CWSTEER steer VSS 1f
CWBUFFERED buffered VSS 1f
CWINVERTED inverted VSS 1f

.ends level_det
