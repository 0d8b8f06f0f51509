* lna loop phase margin, loop opened numerically at the inverting OTA input

* supplies and bias
vdd VDD 0 {vdd}
vss VSS 0 0
ibias VDD IBIAS 100n
xbias VDD VSS IBIAS VBN VBP VCN VCP VCM VCLP VCLT VRP VRN IPR IPRP VIS VDD bias

* amplifier, reset off
xdut VDD VSS IN INREF CTB ARST AOUT VCM VBN VBP VCN VCP IPR IPRP VIS lna
varst ARST 0 0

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

* The default gmin leaks more than the pA nodes carry; rshunt steers their operating point.
.option gmin=1e-15 abstol=1e-15 rshunt=1e14
.nodeset v(IPR)={0.6*vdd}

* injection
* Two closed-loop runs stand in for a break at the inverting gate, which has no pin. A
* voltage on the test plate gives the OTA gain from the probed inputs to AOUT, and a
* current into AOUT gives the return through Cf and the pseudo-resistors. Their product
* is the loop gain, exact but for the gate current and the Cf feedthrough, both
* negligible near the 7 kHz crossover.
vctb CTB 0 dc 0 ac 1
iinj 0 AOUT dc 0 ac 0

.control
set num_threads=1
let ok = 0
op
let ok = length(v(aout))
if ok > 0
  let vpr = v(ipr) - v(vcm)
  if (vpr lt 0.15) | (vpr gt 0.7)
    echo "operating point failed, VPR - VCM $&vpr"
    let ok = 0
  end
end
if ok > 0

  * forward gain
  ac dec 40 1 100meg
  let forward = v(aout)/(v(xdut.inp) - v(xdut.inm))

  * return
  alter vctb ac = 0
  alter iinj ac = 1
  ac dec 40 1 100meg
  let loop = ac1.forward*(v(xdut.inm) - v(xdut.inp))/v(aout)

  let loopdb = db(loop)
  let margin = 180 + cph(loop)*180/pi
  meas ac pm_deg find margin when loopdb=0 fall=last
end
.endc

.end
