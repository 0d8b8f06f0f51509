* test_mux: test-step switches with break-before-make, and the PEAK/TROUGH read switches onto TOUT

.subckt test_mux VDD VSS TSTEP SELP SELT VTST CTB PEAK TROUGH TOUT

* input inverters
XMTSP tstep_b TSTEP VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; logic, long to cut hot leakage
XMTSN tstep_b TSTEP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; logic, long to cut hot leakage
XMSTP step tstep_b VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; logic, long to cut hot leakage
XMSTN step tstep_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; logic, long to cut hot leakage
XMSPP selp_b SELP VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; logic, long to cut hot leakage
XMSPN selp_b SELP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; logic, long to cut hot leakage
XMSTTP selt_b SELT VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; logic, long to cut hot leakage
XMSTTN selt_b SELT VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; logic, long to cut hot leakage

* break-before-make
* Each NOR waits for the other switch's nMOS gate, the last of its gates to turn off,
* so the two step switches are never on together. The slow inverters set the gap.
XMRNP1 ref_nor_mid tstep_b VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; logic, long to cut hot leakage
XMRNP2 ref_go ground_on ref_nor_mid VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; logic, long to cut hot leakage
XMRNN1 ref_go tstep_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; logic, long to cut hot leakage
XMRNN2 ref_go ground_on VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; logic, long to cut hot leakage
XMRDP1 ref_n ref_go VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; long, adds gap
XMRDN1 ref_n ref_go VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; long, adds gap
XMRDP2 ref_on ref_n VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; long, adds gap
XMRDN2 ref_on ref_n VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; long, adds gap

XMGNP1 ground_nor_mid step VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; logic, long to cut hot leakage
XMGNP2 ground_go ref_on ground_nor_mid VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; logic, long to cut hot leakage
XMGNN1 ground_go step VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; logic, long to cut hot leakage
XMGNN2 ground_go ref_on VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; logic, long to cut hot leakage
XMGDP1 ground_n ground_go VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; long, adds gap
XMGDN1 ground_n ground_go VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; long, adds gap
XMGDP2 ground_on ground_n VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; long, adds gap
XMGDN2 ground_on ground_n VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; long, adds gap

* step switches
XMREFN CTB ref_on VTST VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; 100 fF settles in ns
XMREFP CTB ref_n VTST VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; 100 fF settles in ns
XMGNDN CTB ground_on VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; 100 fF settles in ns
XMGNDP CTB ground_n VSS VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; 100 fF settles in ns

* read switches
XMSELPN2 selp_on selp_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; logic, long to cut hot leakage
XMSELPP2 selp_on selp_b VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; logic, long to cut hot leakage
XMPEAKN TOUT selp_on PEAK VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, little charge onto the hold
XMPEAKP TOUT selp_b PEAK VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, little charge onto the hold

XMSELTN2 selt_on selt_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; logic, long to cut hot leakage
XMSELTP2 selt_on selt_b VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; logic, long to cut hot leakage
XMTROUGHN TOUT selt_on TROUGH VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, little charge onto the hold
XMTROUGHP TOUT selt_b TROUGH VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, little charge onto the hold

* estimated wire loads
CWTSTEPB tstep_b VSS 1f
CWSTEP step VSS 1f
CWREFGO ref_go VSS 1f
CWREFN ref_n VSS 1f
CWREFON ref_on VSS 1f
CWGROUNDGO ground_go VSS 1f
CWGROUNDN ground_n VSS 1f
CWGROUNDON ground_on VSS 1f
CWSELPB selp_b VSS 1f
CWSELPON selp_on VSS 1f
CWSELTB selt_b VSS 1f
CWSELTON selt_on VSS 1f

.ends test_mux
