Weapex train: a 500 uVpp then a 300 uVpp spike, each marked, sampled and cleared
.include ../spice/weapex.spice
.include channel.inc

* The accelerator samples 1 ms after each LVL edge and pulses CLR for 20 us 0.5 ms later.
* The spikes are 5 ms apart, so CLR lands at about 2.35 ms and 7.35 ms.
.param thr_offset=5m t1=0.8m t2=5.8m
Bin in_src 0 V = 0.9 - 250u*sin(2*pi*(time-t1)/1m)*u(time-t1)*u(t1+1m-time)
+ - 150u*sin(2*pi*(time-t2)/1m)*u(time-t2)*u(t2+1m-time)
Vrst rst_src 0 pwl(0 0 50u 0 50.01u {vdd})
Vtest test_src 0 0
Vclr clr_src 0 pwl(0 {vdd} 50u {vdd} 50.01u 0 2.35m 0 2.35001m {vdd} 2.37m {vdd} 2.37001m 0
+ 7.35m 0 7.35001m {vdd} 7.37m {vdd} 7.37001m 0)
Vadapt adapt_src 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save aout peak trough lvl vcm
tran 1u 7.6m 0 2u
let vcm0 = vcm[0]
let offset0 = abs(aout[0] - vcm[0])
if (vcm0 gt 0.3) & (vcm0 lt 1.3) & (offset0 lt 0.1)
  wrdata train.dat v(aout) v(peak) v(trough) v(lvl)
else
  echo "train: operating point failed, VCM $&vcm0, AOUT offset $&offset0"
end
.endc
.end
