* lna gain and corners: differential run, then common-mode run

* supplies and bias
vdd VDD 0 {vdd}
vss VSS 0 0
ibias VDD IBIAS 100n
xbias VDD VSS IBIAS VBN VBP VCN VCP VCM VCLP VCLT VRP VRN IPR IPRP VIS VDD bias

* amplifier, test plate on VSS, reset off
xdut VDD VSS IN INREF CTB ARST AOUT VCM VBN VBP VCN VCP IPR IPRP VIS lna
vctb CTB 0 0
varst ARST 0 0

* electrodes through Rs
vsig sig 0 dc 0 ac 1
vref ref 0 dc 0 ac 0
rsin sig IN 10k
rsref ref INREF 10k

* next stages, holds tracking, clear off
xpeak VDD VSS AOUT PEAK PEAK CLRD VCLP VBN VBP VCN VCP VRP peak_det
xtrough VDD VSS AOUT TROUGH TROUGH CLRD VCLT VBN VBP VCN VCP VRN trough_det
xlevel VDD VSS AOUT THR THR VCM VSS VSS LVL ABOVE VBN VBP level_det
vclrd CLRD 0 0
* THR driven as by the accelerator's DAC, so its gate load stays off VCM
ethr THRREF 0 VCM 0 1
vthr THR THRREF 10m

* The default gmin leaks more than the pA nodes carry, and the default abstol is a quarter
* of I_PR. The 10 fS shunt on every node draws under 10 fA at the OTA inputs, a quarter of
* a percent of I_PR, and without it the operating point of some mismatch samples stalls.
.option gmin=1e-15 abstol=1e-15 rshunt=1e14
.nodeset v(IPR)={0.6*vdd}

.control
set num_threads=1

* operating point
* Newton can stall with the replica line below VCM, where nothing conducts its 16 pA, and
* ngspice then hands on the state of a short pseudo-transient as if it were a solution. We
* try both solvers and keep the first point that is a real one.
let ok = 0
foreach solver klu sparse
  option $solver
  op
  if length(v(aout)) > 0
    let vpr = v(ipr) - v(vcm)
    let offset = abs(v(aout) - v(vcm))
    if (vpr gt 0.15) & (vpr lt 0.7) & (offset lt 50m)
      let ok = 1
      break
    end
    echo "lna_ac: no operating point with $solver, VPR - VCM $&vpr, AOUT offset $&offset"
  end
end
if ok > 0

  * differential, corners from the peak
  ac dec 40 1m 1meg
  let gain = db(v(aout)/v(sig))
  let corner = vecmax(gain) - 3
  let f_low_hz = 0
  let f_high_hz = 0
  meas ac f_low_hz when gain=corner rise=1 > /dev/null
  meas ac f_high_hz when gain=corner fall=last > /dev/null
  if (f_low_hz gt 0) & (f_high_hz gt f_low_hz)
    print f_low_hz f_high_hz
  else
    echo "lna_ac: no -3 dB crossing"
  end
  set wr_vecnames
  wrdata lna_ac.dat gain

  * differential at 1 kHz
  ac lin 1 1k 1k
  let dm = db(v(aout)/v(sig))
  echo gain_db = $&dm
  set dmdb = $&dm

  * field-potential band, 20 Hz
  ac lin 1 20 20
  let lfp = db(v(aout)/v(sig))
  echo lfp_gain_db = $&lfp

  * common mode at 1 kHz
  alter vref ac = 1
  ac lin 1 1k 1k
  let cmrr = $dmdb - db(v(aout)/v(sig))
  echo cmrr_db = $&cmrr
end
.endc

.end
