* lna gain and corners: differential run, then common-mode run

* supplies and bias
vdd VDD 0 {vdd}
vss VSS 0 0
ibias VDD IBIAS 100n
xbias VDD VSS IBIAS VBN VBP VCN VCP VCM VCLP VCLT VRP VRN IPR bias

* amplifier, test plate on VSS, reset off
xdut VDD VSS IN INREF CTB ARST AOUT VCM VBN VBP VCN VCP IPR lna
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
xlevel VDD VSS AOUT THR LVL VBN VBP level_det
vclrd CLRD 0 0
vthr THR VCM 10m

.control
set num_threads=1
let ok = 0
op
let ok = length(v(aout))
if ok > 0

  * differential, corners from the peak
  ac dec 40 0.01 1meg
  let gain = db(v(aout)/v(sig))
  let corner = vecmax(gain) - 3
  meas ac f_low_hz when gain=corner rise=1
  meas ac f_high_hz when gain=corner fall=last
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
