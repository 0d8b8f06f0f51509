* spike agreement, model: the same three spikes through the behavioural channel

.include model_params.inc

* supplies and bias
vdd VDD 0 {vdd}
vcm VCM 0 {vcm_op}

* electrodes through Rs, the spikes on IN
.include spike_controls.inc
bsig sig 0 v = {vcm_op} + v(spike)
vref ref 0 {vcm_op}
rsin sig IN 10k
rsref ref INREF 10k
vctb CTB 0 0
vthr THR VCM 10m

nchannel VDD 0 IN INREF CTB ARST CLRD THR VCM AOUT PEAK TROUGH LVL 0 VT weapex_fit
cpeak PEAK 0 100f
ctrough TROUGH 0 100f

.control
set num_threads=1
set wr_singlescale
save aout vcm peak trough
tran 0.5u 9.5m 0 1u
wrdata spike_model.dat v(aout) v(vcm) v(peak) v(trough)
quit 0
.endc
.end
