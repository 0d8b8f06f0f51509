Weapex startup: VDD ramped from 0, time for VPR to settle on VCM plus one replica Vgs

* supplies and bias
* The bench current is drawn from VDD, so it ramps with the supply.
vdd VDD 0 pwl(0 0 10u {vdd})
vss VSS 0 0
ibias VDD IBIAS pwl(0 0 10u 100n)
xbias VDD VSS IBIAS VBN VBP VCN VCP VCM VCLP VCLT VRP VRN IPR IPRP VIS RST_N bias

* RST_N is held low for 100 us after the supply is up, the datasheet's power-up minimum.
* AOUT needs it: the OTA's bias lines are still starting for the first 40 us, and at release
* AOUT is left on a rail for about 100 ms when RST_N rises at 50 us (aout_offset_mv, all
* three corners, lna extracted).
vrstn RST_N 0 pwl(0 0 110u 0 110.002u {vdd})

* amplifier, test plate on VSS
* ARST is high while RST_N is low, as the sequencer drives it on the chip, and follows the
* supply up.
xdut VDD VSS IN INREF CTB ARST AOUT VCM VBN VBP VCN VCP IPR IPRP VIS lna
vctb CTB 0 0
varst ARST 0 pwl(0 0 10u {vdd} 110u {vdd} 110.002u 0)

* electrodes through Rs
vsig sig 0 0
vref ref 0 0
rsin sig IN 10k
rsref ref INREF 10k

* next stages, holds tracking, clear off
xpeak VDD VSS AOUT PEAK PEAK CLRD VCLP VBN VBP VCN VCP VRP peak_det
xtrough VDD VSS AOUT TROUGH TROUGH CLRD VCLT VBN VBP VCN VCP VRN trough_det
xlevel VDD VSS AOUT THR THR VCM VSS VSS LVL ABOVE VBN VBP level_det
vclrd CLRD 0 0
* THR driven as by the accelerator's DAC, so its gate load stays off VCM
ethr THRREF 0 VCM 0 1
vthr THR THRREF 10m

.option gmin=1e-15 abstol=1e-15 rshunt=1e14

.control
set num_threads=1
save ipr vcm aout vdd

* power-up state
* The start is an operating point at VDD = 0 rather than uic, so it is a converged solution
* with every node at 0 and a failed one is caught.
let ok = 0
op > /dev/null
let ok = length(v(aout))
if ok > 0
  let dead = abs(v(ipr)) + abs(v(vcm)) + abs(v(aout))
  if dead gt 1m
    echo "startup: operating point at VDD = 0 is not dead, |IPR| + |VCM| + |AOUT| = $&dead V"
    let ok = 0
  end
else
  echo "startup: operating point at VDD = 0 failed"
end

if ok > 0
  tran 1u 60m 0 20u
  let points = length(time)
  let t_end = time[points - 1]
  let vpr = v(ipr) - v(vcm)
  let vpr_end = vpr[points - 1]
  let aout_offset_mv = abs(v(aout)[points - 1] - v(vcm)[points - 1]) * 1e3
  if (t_end ge 59.99m) & (abs(vpr[0]) lt 1m) & (vpr_end gt 0.15) & (vpr_end lt 0.7)

    * The end of the run stands in for the final level, so the last 10 ms must be flat.
    let tail_max = -1
    let tail_min = 1
    meas tran tail_max max vpr from=50m to=60m > /dev/null
    meas tran tail_min min vpr from=50m to=60m > /dev/null
    let tail_mv = (tail_max - tail_min) * 1e3

    let deviation = abs(vpr - vpr_end)
    let t_settle = 0
    meas tran t_settle when deviation=2m cross=last > /dev/null
    if (tail_mv lt 0.5) & (tail_mv ge 0) & (t_settle gt 0)
      let vpr_settle_ms = t_settle * 1e3
      let vpr_final_mv = vpr_end * 1e3
      echo "vpr_final_mv = $&vpr_final_mv"
      echo "vpr_tail_mv = $&tail_mv"
      echo "vpr_settle_ms = $&vpr_settle_ms"
      echo "aout_offset_mv = $&aout_offset_mv"
    else
      echo "startup: VPR still moving, $&tail_mv mV over the last 10 ms"
    end
  else
    echo "startup: run stopped at $&t_end s or VPR started or ended off its level, VPR - VCM $&vpr_end V at the end"
  end
end
.endc

.end
