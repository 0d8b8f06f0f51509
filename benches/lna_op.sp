* lna operating point: headroom, junction leakage on the pA nodes, VPR levels

* supplies and bias
vdd VDD 0 {vdd}
vss VSS 0 0
ibias VDD IBIAS 100n
xbias VDD VSS IBIAS VBN VBP VCN VCP VCM VCLP VCLT VRP VRN IPR IPRP VIS VDD bias

* amplifier, test plate on VSS
* ARST is held by mode: 0 runs normally, 1 closes the reset switches.
xdut VDD VSS IN INREF CTB ARST AOUT VCM VBN VBP VCN VCP IPR IPRP VIS lna
vctb CTB 0 0
vmode mode 0 0
barst ARST 0 v = v(VDD)*v(mode)

* electrodes through Rs
rsin 0 IN 10k
rsref 0 INREF 10k

* next stages, holds tracking, clear off
xpeak VDD VSS AOUT PEAK PEAK CLRD VCLP VBN VBP VCN VCP VRP peak_det
xtrough VDD VSS AOUT TROUGH TROUGH CLRD VCLT VBN VBP VCN VCP VRN trough_det
xlevel VDD VSS AOUT THR THR VCM VSS VSS LVL ABOVE VBN VBP level_det
vclrd CLRD 0 0
* THR driven as by the accelerator's DAC, so its gate load stays off VCM
ethr THRREF 0 VCM 0 1
vthr THR THRREF 10m

* pseudo-resistor probe
* A copy of the inverting side's pseudo-resistor (both units, the replicas, the middle
* node's pMOS gate cap and the sink) has its ends held at the operating levels of the
* inverting input and AOUT, and its gate line fed the core's gate-line current (16 pA from
* the bias stack, measured in the first operating point). An AC volt on the AOUT end gives
* the current that the pair carries across Cf, next to that of Cf's two MIM units. The
* copy's sink and unit drains also give the middle node's junction current, which the
* core's netlist does not name.
eqa qa0 0 xdut.inm 0 1
vqa qa qa0 dc 0
* The copy's middle node is held at the core's own middle-node level at DC through 1e12 H,
* so its units see the core's Vds. In the kit's model a unit's charge has a kink at Vds = 0,
* so the sign of the inm-side unit's Vds, tens of microvolts, decides whether the two units'
* kinks cancel; left to its own sink, the copy's middle node can sit on the other side of
* it from the core's. At 1 kHz the inductor is 6e15 Ohm, against about 1.6 GOhm of a unit.
eqm qmref 0 xdut.prm 0 1
lqm qmref qm 1e12
eqb qb0 0 AOUT 0 1
vqb qb qb0 dc 0 ac 1
iqg VDD qg 16p
xqa qa qg qm qm sky130_fd_pr__nfet_01v8 W=1.1 L=20 ad=0.32 as=0.32 pd=2.78 ps=2.78
xqb qb qg qm qm sky130_fd_pr__nfet_01v8 W=1.1 L=20 ad=0.32 as=0.32 pd=2.78 ps=2.78
xqr1 qg qg qr1 qm sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqr2 qr1 qg qm qm sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqr3 qg qg qr2 qm sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqr4 qr2 qg qm qm sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqcm VDD qm VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqs1 qm VIS qs VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqs2 qs VIS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
vqc qc 0 dc 0 ac 1
xqc qc 0 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9

* The default gmin leaks more than the pA nodes carry; rshunt steers their operating point.
.option gmin=1e-15 abstol=1e-15 rshunt=1e14
.nodeset v(IPR)={0.6*vdd}

* thermal voltage
but ut 0 v = 8.617333e-5*(temper + 273.15)

.control
set num_threads=1
set worst = 10
set failed = 0

* Two operating points: normal operation, and with the reset switches closed as after ARST.
foreach mode 0 1
  alter vmode dc = $mode
  setplot const
  let ok = 0
  op
  let ok = length(v(aout))
  if ok = 0
    set failed = 1
    break
  end
  let vpr = v(ipr) - v(vcm)
  if (vpr lt 0.15) | (vpr gt 0.7)
    echo "lna_op: operating point failed, VPR - VCM $&vpr"
    set failed = 1
    break
  end

  * saturation margins from node voltages
  * We take 4 UT as the saturation voltage of every device here, so the margins need no
  * device probes, which the extracted core does not keep. The pMOS devices read an
  * overdrive below 4 UT at ss_cold on the schematic; the nMOS cascodes were not probed.
  * The folding sinks' Vds counts over their 70 mV of degeneration.
  let vsat = 4*v(ut)
  let margins = vector(11)
  let margins[0] = v(xdut.tail) - v(xdut.foldm)
  let margins[1] = v(xdut.tail) - v(xdut.foldp)
  let margins[2] = v(vdd) - v(xdut.tail)
  let margins[3] = v(xdut.topm) - v(aout)
  let margins[4] = v(xdut.topp) - v(xdut.mirror)
  let margins[5] = v(aout) - v(xdut.foldm)
  let margins[6] = v(xdut.mirror) - v(xdut.foldp)
  let margins[7] = v(xdut.foldm) - v(xdut.sinkm)
  let margins[8] = v(xdut.foldp) - v(xdut.sinkp)
  let margins[9] = v(vdd) - v(xdut.topm)
  let margins[10] = v(vdd) - v(xdut.topp)
  let shown = (margins - vsat)*1000
  echo "margins over 4 UT in mV (input pair, tail, pMOS cascodes, nMOS cascodes, sinks, top mirror): $&shown"
  let least = vecmin(margins) - vsat
  if least < $worst
    set worst = $&least
  end

  * leakage and VPR levels in normal operation
  if $mode = 0
    * Each unit conducts I0*(1 - exp(-(Vd - Vm)/UT)) from an end at Vd into its middle node
    * at Vm, so the end levels give what each end's junctions draw. I0 is taken as the gate
    * line's stack current, about 10 % under a unit's own I0 (1.1/20 against 1/40 at 8 pA),
    * so the shares come out on the high side. The middle node's own junctions are read off
    * the probe copy.
    let source = abs(@m.xbias.xmpr3s6.msky130_fd_pr__pfet_01v8[id])
    let sourcep = abs(@m.xbias.xmpr4s6.msky130_fd_pr__pfet_01v8[id])
    let unit = source
    let unitp = sourcep
    let ut0 = v(ut)
    let leak_inm = unit*(1 - exp(-(v(xdut.inm) - v(xdut.prm))/ut0))
    let leak_inp = unitp*(1 - exp(-(v(xdut.inp) - v(xdut.prp))/ut0))
    let through_b = unit*(exp(-(v(aout) - v(xdut.prm))/ut0) - 1)
    let leak_mid = @m.xqs1.msky130_fd_pr__nfet_01v8[ibd] + @m.xqa.msky130_fd_pr__nfet_01v8[ibd] + @m.xqb.msky130_fd_pr__nfet_01v8[ibd] + @m.xqr2.msky130_fd_pr__nfet_01v8[ibs] + @m.xqr4.msky130_fd_pr__nfet_01v8[ibs]
    * Two diffusions sit on each gate line: the stack's p+ drain and the power-up follower's
    * n+ source. They leak in opposite directions; their magnitudes are added, with no
    * credit for the cancellation.
    let leak_drain = @m.xbias.xmpr3s6.msky130_fd_pr__pfet_01v8[ibd]
    let leak_follower = @m.xbias.xmpcf.msky130_fd_pr__nfet_01v8[ibs]
    let leak_ipr = abs(leak_drain) + abs(leak_follower)
    let leak_iprp = abs(@m.xbias.xmpr4s6.msky130_fd_pr__pfet_01v8[ibd]) + abs(@m.xbias.xmpcfp.msky130_fd_pr__nfet_01v8[ibs])
    echo "pA-node leakage: inm $&leak_inm A, inp $&leak_inp A, middle node $&leak_mid A, IPR $&leak_ipr A, IPRP $&leak_iprp A, unit current I0 $&unit A"
    echo "inverting middle node: $&through_b A through the AOUT unit (sink mismatch and leakage)"
    let leaks = vector(5)
    let leaks[0] = abs(leak_inm)/unit*100
    let leaks[1] = abs(leak_inp)/unitp*100
    let leaks[2] = abs(leak_mid)/unit*100
    let leaks[3] = leak_ipr/source*100
    let leaks[4] = leak_iprp/sourcep*100
    let pa_leak_pct = vecmax(leaks)
    let vpr_above_vcm_mv = vpr*1000
    let vpr_source_margin_mv = (v(vdd) - v(ipr))*1000
    let vprp_margin = (v(vdd) - v(iprp))*1000
    if vprp_margin lt vpr_source_margin_mv
      let vpr_source_margin_mv = vprp_margin
    end
    set leak = $&pa_leak_pct
    set above = $&vpr_above_vcm_mv
    set margin = $&vpr_source_margin_mv

    * pseudo-resistor capacitance, from the probe copy
    alter iqg dc = $&source
    op
    let cgd = @m.xqa.msky130_fd_pr__nfet_01v8[cgd]
    let cds = @m.xqa.msky130_fd_pr__nfet_01v8[cds]
    echo "pseudo-resistor unit: cgd $&cgd F, cds $&cds F, probe middle node $&v(qm) V against $&v(xdut.prm) V"
    ac lin 1 1k 1k
    let across = imag(i(vqa))/(2*pi*1k)
    let unit_cap = -imag(i(vqc))/(2*pi*1k)
    let share = abs(across)/(2*unit_cap)*100
    echo "pseudo-resistor across Cf: $&across F against Cf of two MIM units of $&unit_cap F"
    set capshare = $&share
  end
end

if $failed = 0
  let headroom = $worst*1000
  echo headroom_mv = $&headroom
  echo pa_leak_pct = $leak
  echo vpr_above_vcm_mv = $above
  echo vpr_source_margin_mv = $margin
  echo pr_cap_share_pct = $capshare
end
.endc

.end
