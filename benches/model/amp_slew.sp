* model fit: lna slew rate and output range on a -10 mV input step

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* supplies and bias
vdd VDD 0 {vdd}
vss VSS 0 0
ibias VDD IBIAS 100n
xbias VDD VSS IBIAS VBN VBP VCN VCP VCM VCLP VCLT VRP VRN IPR IPRP VIS VDD bias

* amplifier, reset for the first 50 us
xdut VDD VSS IN INREF CTB ARST AOUT VCM VBN VBP VCN VCP IPR IPRP VIS lna
vctb CTB 0 0
varst ARST 0 pwl(0 {vdd} 50u {vdd} 50.01u 0)

* electrode step, -10 mV at 100 us, back at 400 us
vsig sig 0 pwl(0 0 100u 0 101u -10m 400u -10m 401u 0)
vref ref 0 0
rsin sig IN 10k
rsref ref INREF 10k

* next stages
xpeak VDD VSS AOUT PEAK PEAK CLRD VCLP VBN VBP VCN VCP VRP peak_det
xtrough VDD VSS AOUT TROUGH TROUGH CLRD VCLT VBN VBP VCN VCP VRN trough_det
xlevel VDD VSS AOUT THR THR VCM VSS VSS LVL ABOVE VBN VBP level_det
vclrd CLRD 0 0
* THR driven as by the accelerator's DAC, so its gate load stays off VCM
ethr THRREF 0 VCM 0 1
vthr THR THRREF 10m

.option gmin=1e-15 abstol=1e-14 rshunt=1e14
.nodeset v(IPR)={0.6*vdd}

.control
set num_threads=1
set wr_singlescale
save aout vcm
tran 0.2u 600u 0 0.5u
let offset = abs(aout[0] - vcm[0])
if offset gt 0.1
  echo "amp_slew: operating point failed"
  quit 1
end
wrdata amp_slew.dat v(aout) v(vcm)
quit 0
.endc
.end
