Weapex power: whole channel with test mode off and the clock running
.include ../spice/weapex.spice
.include channel.inc

.param thr_offset=10m
Vin in_src 0 0.9
Vrst rst_src 0 pwl(0 0 50u 0 50.01u {vdd})
Vtest test_src 0 0
Vclr clr_src 0 pwl(0 {vdd} 50u {vdd} 50.01u 0)
Vadapt adapt_src 0 0

.control
set num_threads=1
save aout vcm vdd vdd#branch
tran 1u 2m 0 2u
let vcm0 = vcm[0]
let offset0 = abs(aout[0] - vcm[0])
if (vcm0 gt 0.3) & (vcm0 lt 1.3) & (offset0 lt 0.1)
  * IBIAS is drawn from the same supply, so it is in the total
  let supply_uw = -vdd#branch * v(vdd) * 1e6
  let supply_ua = -vdd#branch * 1e6
  meas tran total_uw avg supply_uw from=1m to=2m
  meas tran idd_ua avg supply_ua from=1m to=2m
else
  echo "power: operating point failed, VCM $&vcm0, AOUT offset $&offset0"
end
.endc
.end
