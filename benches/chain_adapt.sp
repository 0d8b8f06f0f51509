Weapex adaptive chain: one 500 uVpp biphasic spike with ADAPT high from the start
.include ../spice/weapex.spice
.include channel.inc

* The reset presets the trackers, M at the DAC centre and A 2.5 mV below, so V_T starts
* about 10 mV above VCM and the run is too short for them to move. CLR stays low.
.param thr_offset=10m t1=0.8m
Bin in_src 0 V = 0.9 - 250u*sin(2*pi*(time-t1)/1m)*u(time-t1)*u(t1+1m-time)
Vrst rst_src 0 pwl(0 0 50u 0 50.01u {vdd})
Vtest test_src 0 0
Vclr clr_src 0 0
Vadapt adapt_src 0 {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save aout peak trough lvl vcm xw.arst xw.clrd
tran 1u 2.4m 0 2u
let vcm0 = vcm[0]
let offset0 = abs(aout[0] - vcm[0])
if (vcm0 gt 0.3) & (vcm0 lt 1.3) & (offset0 lt 0.1)
  wrdata chain_adapt.dat v(aout) v(peak) v(trough) v(lvl)
  wrdata chain_adapt_logic.dat v(xw.arst) v(xw.clrd)
  meas tran vcm_v avg vcm from=0.4m to=0.6m
else
  echo "chain_adapt: operating point failed, VCM $&vcm0, AOUT offset $&offset0"
end
.endc
.end
