* record: 10 s of spikes in noise through the behavioural channel

.include model_params.inc

vdd VDD 0 {vdd}
vcm VCM 0 {vcm_op}

* electrode: spikes and noise from record_input.txt, 40 kHz, through Rs
ainput %v([sig_src]) record_input
.model record_input filesource (file="record_input.txt" amploffset=[0] amplscale=[1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
rsin sig_src IN 10k
vref ref 0 {vcm_op}
rsref ref INREF 10k

* accelerator clears, 2.5 ms after each spike starts
.include record_clear.inc
rclr clr_src CLRD 1k

* threshold 3 mV above VCM, test plate and reset idle
vthr THR VCM 3m
vctb CTB 0 0
varst ARST 0 pwl(0 {vdd} 50u {vdd} 50.01u 0)

nchannel VDD 0 IN INREF CTB ARST CLRD THR VCM AOUT PEAK TROUGH LVL 0 VT weapex_fit
cpeak PEAK 0 100f
ctrough TROUGH 0 100f

.control
set num_threads=1
set wr_singlescale
save peak trough lvl
tran 25u 10 0 25u
wrdata record_model.dat v(peak) v(trough) v(lvl)
quit 0
.endc
.end
