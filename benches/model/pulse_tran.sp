* model agreement, transistors: the test step through lna and both holds

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* supplies and bias
vdd VDD 0 {vdd}
vss VSS 0 0
ibias VDD IBIAS 100n
xbias VDD VSS IBIAS VBN VBP VCN VCP VCM VCLP VCLT VRP VRN IPR IPRP VIS VDD bias

* electrodes quiet through Rs
vsig sig 0 0
vref ref 0 0
rsin sig IN 10k
rsref ref INREF 10k

* sequence as the sequencer drives it: reset and clear, then the step at 240 us
.include pulse_controls.inc
vtst tst_src 0 50m
rtst tst_src VTST 1k

* channel
xlna VDD VSS IN INREF CTB ARST AOUT VCM VBN VBP VCN VCP IPR IPRP VIS lna
xpeak VDD VSS AOUT PEAK PEAK CLRD VCLP VBN VBP VCN VCP VRP peak_det
xtrough VDD VSS AOUT TROUGH TROUGH CLRD VCLT VBN VBP VCN VCP VRN trough_det
xlevel VDD VSS AOUT THR THR VCM VSS VSS LVL ABOVE VBN VBP level_det
xmux VDD VSS TSTEP SELP SELT VTST CTB PEAK TROUGH TOUT test_mux
* THR driven as by the accelerator's DAC, so its gate load stays off VCM
ethr THRREF 0 VCM 0 1
vthr THR THRREF 10m
cbus TOUT 0 100f
cwaout AOUT 0 15f
cwctb CTB 0 5f

.option gmin=1e-15 abstol=1e-14 rshunt=1e14
.nodeset v(IPR)={0.6*vdd}

.control
set num_threads=1
set wr_singlescale
save aout vcm peak trough ctb
tran 0.5u 500u 0 1u
let offset = abs(aout[0] - vcm[0])
if offset gt 0.1
  echo "pulse_tran: operating point failed"
  quit 1
end
wrdata pulse_tran.dat v(aout) v(vcm) v(peak) v(trough) v(ctb)
quit 0
.endc
.end
