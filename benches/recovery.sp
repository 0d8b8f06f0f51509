Weapex recovery: 5 mV electrode step, then TEST, AOUT back within 5 mV of VCM
.include ../spice/weapex.spice
.include channel.inc

* The step falls, so AOUT rises to its rail, where the pseudo-resistors return it on their
* slow branch at about 40 mV/ms. Only the amplifier reset in CLEAR brings it back sooner.
* TEST falls during SETTLE, before the test step, so nothing else moves AOUT in the window.
.param thr_offset=10m
Vin in_src 0 pwl(0 0.9 0.3m 0.9 0.301m 0.895)
Vrst rst_src 0 pwl(0 0 50u 0 50.01u {vdd})
Vtest test_src 0 pwl(0 0 1m 0 1.00001m {vdd} 1.1m {vdd} 1.10001m 0)
Vclr clr_src 0 pwl(0 {vdd} 50u {vdd} 50.01u 0)
Vadapt adapt_src 0 0

.control
set num_threads=1
save aout vcm
tran 1u 1.5m 0 2u
let vcm0 = vcm[0]
let offset0 = abs(aout[0] - vcm[0])
meas tran aout_step find v(aout) at=0.99m
meas tran vcm_step find v(vcm) at=0.99m
let displaced = abs(aout_step - vcm_step)
if (vcm0 gt 0.3) & (vcm0 lt 1.3) & (offset0 lt 0.1) & (displaced gt 0.1)
  * last point out of the band after TEST, which must lie before the end of the record
  let late = (abs(v(aout) - v(vcm)) gt 5m) * (time gt 1m)
  let points = length(late)
  let index = points - 1
  while (late[index] eq 0) & (index gt 0)
    let index = index - 1
  end
  if (index lt points - 1) & (index gt 0)
    let recovery_us = (time[index + 1] - 1m) * 1e6
    echo "recovery_us = $&recovery_us"
  else
    echo "recovery: AOUT never settled inside the band"
  end
else
  echo "recovery: operating point failed or the step did not move AOUT, VCM $&vcm0, offset $&offset0, step $&displaced"
end
.endc
.end
