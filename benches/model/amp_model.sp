* model fit: the behavioural amplifier through amp_step's IN and CTB steps

.include model_params.inc

vdd VDD 0 {vdd}
vcm VCM 0 {vcm_op}
varst ARST 0 pwl(0 {vdd} 50u {vdd} 50.01u 0)
vclrd CLRD 0 pwl(0 {vdd} 50u {vdd} 50.01u 0)
vthr THR VCM 10m

vsig sig 0 pwl(0 {vcm_op} 1.5m {vcm_op} 1.50001m {vcm_op-20u} 4.3m {vcm_op-20u} 4.30001m {vcm_op-520u})
vref ref 0 {vcm_op}
rsin sig IN 10k
rsref ref INREF 10k
vctb ctb_src 0 pwl(0 0 2.8m 0 2.80001m 2m)
rctb ctb_src CTB 1k

nchannel VDD 0 IN INREF CTB ARST CLRD THR VCM AOUT PEAK TROUGH LVL weapex_fit

.control
set num_threads=1
set wr_singlescale
save aout vcm
tran 0.5u 4.8m 0 1u
wrdata amp_model.dat v(aout) v(vcm)
quit 0
.endc
.end
