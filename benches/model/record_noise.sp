* record: lna input-referred noise density, for the shape of the record's noise

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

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

* next stages
xpeak VDD VSS AOUT PEAK PEAK CLRD VCLP VBN VBP VCN VCP VRP peak_det
xtrough VDD VSS AOUT TROUGH TROUGH CLRD VCLT VBN VBP VCN VCP VRN trough_det
xlevel VDD VSS AOUT THR THR VCM VSS VSS LVL ABOVE VBN VBP level_det
vclrd CLRD 0 0
* THR driven as by the accelerator's DAC, so its gate load stays off VCM
ethr THRREF 0 VCM 0 1
vthr THR THRREF 10m

.option gmin=1e-15 abstol=1e-15 rshunt=1e14
.nodeset v(IPR)={0.6*vdd}

* KLU breaks .noise, so this deck keeps the sparse solver
.control
set num_threads=1
option sparse
op
let vpr = v(ipr) - v(vcm)
if (vpr lt 0.15) | (vpr gt 0.7)
  echo "record_noise: operating point failed, VPR - VCM $&vpr"
  quit 1
end
noise v(AOUT) vsig dec 20 10 20k
setplot previous
set wr_singlescale
wrdata record_noise.dat inoise_spectrum
quit 0
.endc
.end
