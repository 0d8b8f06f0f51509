* model agreement, model: the test step through the behavioural channel

.include model_params.inc

* supplies and bias
vdd VDD 0 {vdd}
vcm VCM 0 {vcm_op}

* electrodes quiet through Rs
vsig sig 0 {vcm_op}
vref ref 0 {vcm_op}
rsin sig IN 10k
rsref ref INREF 10k

* controls, and the test plate stepped from VSS to VTST through the mux switch
.include pulse_controls.inc
vctb ctb_src 0 pwl(0 0 240.1u 0 240.11u 50m)
rctb ctb_src CTB 11k
cwctb CTB 0 5f
vthr THR VCM 10m

nchannel VDD 0 IN INREF CTB ARST CLRD THR VCM AOUT PEAK TROUGH LVL 0 VT weapex_fit
cpeak PEAK 0 100f
ctrough TROUGH 0 100f

.control
set num_threads=1
set wr_singlescale
save aout vcm peak trough ctb
tran 0.5u 500u 0 1u
wrdata pulse_model.dat v(aout) v(vcm) v(peak) v(trough) v(ctb)
quit 0
.endc
.end
