* spike agreement, transistors: three spikes through lna and both holds

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* supplies and bias
vdd VDD 0 {vdd}
vss VSS 0 0
ibias VDD IBIAS 100n
xbias VDD VSS IBIAS VBN VBP VCN VCP VCM VCLP VCLT VRP VRN IPR IPRP VIS VDD bias

* electrodes through Rs, the spikes on IN
.include spike_controls.inc
bsig sig 0 v = v(spike)
vref ref 0 0
rsin sig IN 10k
rsref ref INREF 10k

* channel, test plate on VSS
xlna VDD VSS IN INREF CTB ARST AOUT VCM VBN VBP VCN VCP IPR IPRP VIS lna
xpeak VDD VSS AOUT PEAK PEAK CLRD VCLP VBN VBP VCN VCP VRP peak_det
xtrough VDD VSS AOUT TROUGH TROUGH CLRD VCLT VBN VBP VCN VCP VRN trough_det
xlevel VDD VSS AOUT THR THR VCM VSS VSS LVL ABOVE VBN VBP level_det
* THR driven as by the accelerator's DAC, so its gate load stays off VCM
ethr THRREF 0 VCM 0 1
vthr THR THRREF 10m
vctb CTB 0 0
cpeak PEAK 0 100f
ctrough TROUGH 0 100f
cwaout AOUT 0 15f

.option gmin=1e-15 abstol=1e-14 rshunt=1e14
.nodeset v(IPR)={0.6*vdd}

.control
set num_threads=1
set wr_singlescale
save aout vcm peak trough
tran 0.5u 9.5m 0 1u
let offset = abs(aout[0] - vcm[0])
if offset gt 0.1
  echo "spike_tran: operating point failed"
  quit 1
end
wrdata spike_tran.dat v(aout) v(vcm) v(peak) v(trough)
quit 0
.endc
.end
