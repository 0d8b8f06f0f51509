* model fit: lna steps on IN (-20 uV at 1.5 ms) and on CTB (+2 mV at 2.8 ms)
* The steps start well after the reset, whose own settling is not small-signal at ff_hot.
* A quiet twin takes out the slow settling after the reset, so AOUT - AOUTQ is the step response.
* A mirrored twin takes the same steps negated, and the linear fit takes (AOUT - AOUTM)/2.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* supplies and bias
vdd VDD 0 {vdd}
vss VSS 0 0
ibias VDD IBIAS 100n
xbias VDD VSS IBIAS VBN VBP VCN VCP VCM VCLP VCLT VRP VRN IPR IPRP VIS VDD bias

* amplifier, reset for the first 50 us
xdut VDD VSS IN INREF CTB ARST AOUT VCM VBN VBP VCN VCP IPR IPRP VIS lna
varst ARST 0 pwl(0 {vdd} 50u {vdd} 50.01u 0)

* steps through the sources' own resistance
vsig sig 0 pwl(0 0 1.5m 0 1.50001m -20u)
vref ref 0 0
rsin sig IN 10k
rsref ref INREF 10k
vctb ctb_src 0 pwl(0 0 2.8m 0 2.80001m 2m)
rctb ctb_src CTB 1k

* next stages
xpeak VDD VSS AOUT PEAK PEAK CLRD VCLP VBN VBP VCN VCP VRP peak_det
xtrough VDD VSS AOUT TROUGH TROUGH CLRD VCLT VBN VBP VCN VCP VRN trough_det
xlevel VDD VSS AOUT THR THR VCM VSS VSS LVL ABOVE VBN VBP level_det
vclrd CLRD 0 0
* THR driven as by the accelerator's DAC, so its gate load stays off VCM
ethr THRREF 0 VCM 0 1
vthr THR THRREF 10m

* quiet twin
xbiasq VDD VSS IBIASQ VBNQ VBPQ VCNQ VCPQ VCMQ VCLPQ VCLTQ VRPQ VRNQ IPRQ IPRPQ VISQ VDD bias
ibiasq VDD IBIASQ 100n
xdutq VDD VSS INQ INREFQ CTBQ ARST AOUTQ VCMQ VBNQ VBPQ VCNQ VCPQ IPRQ IPRPQ VISQ lna
rsinq ref INQ 10k
rsrefq ref INREFQ 10k
rctbq 0 CTBQ 1k
xpeakq VDD VSS AOUTQ PEAKQ PEAKQ CLRD VCLPQ VBNQ VBPQ VCNQ VCPQ VRPQ peak_det
xtroughq VDD VSS AOUTQ TROUGHQ TROUGHQ CLRD VCLTQ VBNQ VBPQ VCNQ VCPQ VRNQ trough_det
xlevelq VDD VSS AOUTQ THRQ THRQ VCMQ VSS VSS LVLQ ABOVEQ VBNQ VBPQ level_det
ethrq THRQREF 0 VCMQ 0 1
vthrq THRQ THRQREF 10m

* mirrored twin
xbiasm VDD VSS IBIASM VBNM VBPM VCNM VCPM VCMM VCLPM VCLTM VRPM VRNM IPRM IPRPM VISM VDD bias
ibiasm VDD IBIASM 100n
xdutm VDD VSS INM INREFM CTBM ARST AOUTM VCMM VBNM VBPM VCNM VCPM IPRM IPRPM VISM lna
vsigm sigm 0 pwl(0 0 1.5m 0 1.50001m 20u)
rsinm sigm INM 10k
rsrefm ref INREFM 10k
vctbm ctbm_src 0 pwl(0 0 2.8m 0 2.80001m -2m)
rctbm ctbm_src CTBM 1k
xpeakm VDD VSS AOUTM PEAKM PEAKM CLRD VCLPM VBNM VBPM VCNM VCPM VRPM peak_det
xtroughm VDD VSS AOUTM TROUGHM TROUGHM CLRD VCLTM VBNM VBPM VCNM VCPM VRNM trough_det
xlevelm VDD VSS AOUTM THRM THRM VCMM VSS VSS LVLM ABOVEM VBNM VBPM level_det
ethrm THRMREF 0 VCMM 0 1
vthrm THRM THRMREF 10m

* AOUT moves by 2 mV, so the tolerances sit well under a microvolt
.option gmin=1e-15 abstol=1e-15 rshunt=1e14 vntol=1e-8 reltol=1e-5
* At ff_hot the operating point with the reset closed is lost unless IPRP has a nodeset too
.nodeset v(IPR)={0.6*vdd} v(IPRQ)={0.6*vdd} v(IPRM)={0.6*vdd}
+ v(IPRP)={0.6*vdd} v(IPRPQ)={0.6*vdd} v(IPRPM)={0.6*vdd}

.control
set num_threads=1
set wr_singlescale
save aout aoutq aoutm vcm

* The operating point has a false solution with bias's clear-level servos, VCM and the gate
* lines low, which the sparse solver found at ff_hot with the trough hold's zero resistor
* drawn long. We try both solvers and keep the first point with AOUT on VCM.
let ok = 0
foreach solver sparse klu
  option $solver
  op
  if length(v(aout)) > 0
    let offset = abs(v(aout) - v(vcm))
    let offset_mirror = abs(v(aoutm) - v(vcm))
    if (offset lt 0.1) & (offset_mirror lt 0.1)
      let ok = 1
      break
    end
  end
  echo "amp_step: no operating point on VCM with $solver"
end
if ok = 0
  echo "amp_step: operating point failed"
  quit 1
end

tran 0.5u 4.3m 0 1u
let offset = abs(aout[0] - vcm[0])
let offset_mirror = abs(aoutm[0] - vcm[0])
if offset gt 0.1 or offset_mirror gt 0.1
  echo "amp_step: operating point failed"
  quit 1
end
let vcm_op = vcm[0]
echo "vcm_op = $&vcm_op"
wrdata amp_step.dat v(aout) v(aoutq)
wrdata amp_step_mirror.dat v(aoutm)
quit 0
.endc
.end
