* adaptive threshold: one record through the behavioural channel, ADAPT raised after reset

.include $CASE_params.inc

vdd VDD 0 {vdd}
vcm VCM 0 {vcm_op}

* electrode: noise and any spikes from a file, 40 kHz, through Rs
ainput %v([sig_src]) record_input
.model record_input filesource (file="$CASE_input.txt" amploffset=[0] amplscale=[1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
rsin sig_src IN 10k
vref ref 0 {vcm_op}
rsref ref INREF 10k

* holds never cleared, THR unused, ADAPT up 100 us after the reset ends
vclrd CLRD 0 0
vthr THR VCM 10m
vctb CTB 0 0
varst ARST 0 pwl(0 {vdd} 50u {vdd} 50.01u 0)
vadapt ADAPT 0 pwl(0 0 150u 0 150.01u {vdd})

nchannel VDD 0 IN INREF CTB ARST CLRD THR VCM AOUT PEAK TROUGH LVL ADAPT VT weapex_fit
cpeak PEAK 0 100f
ctrough TROUGH 0 100f

.control
set num_threads=1
set wr_singlescale
save aout vt lvl vcm
tran 25u $LENGTH 0 25u
wrdata $CASE.dat v(aout) v(vt) v(lvl) v(vcm)
quit 0
.endc
.end
