* lna input-referred noise, 300 Hz to 5 kHz, both source resistors included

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
rsin sig IN 10k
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
  noise v(AOUT) vsig dec 50 300 5k
  let total = 0
  let total = length(inoise_total)
  if total > 0
    let uvrms = inoise_total*1e6
    echo vn_in_uvrms = $&uvrms
  end

  * density for the datasheet, wider than the band
  noise v(AOUT) vsig dec 20 10 100k
  setplot previous
  set wr_singlescale
  set wr_vecnames
  wrdata lna_noise.dat inoise_spectrum
end
.endc

.end
