Weapex level detector, fixed mode: LVL's rising and falling trip against THR on a slow ramp

* supplies and bias
vdd vdd 0 {vdd}
ibias vdd ibias 100n
xbias vdd 0 ibias vbn vbp vcn vcp vcm vclp vclt vrp vrn ipr iprp vis vdd bias

* fixed mode as the channel holds it: COMPCLK gated low, the DAC's outputs parked on VCM
vadapt adapt 0 0
vclk clk 0 0
evd vd 0 vcm 0 1
evt vt 0 vcm 0 1
bthr thr 0 v = v(vcm) + 5m

* amplifier output, 20 mV/ms through 10 k into AOUT's 1.2 pF
* Up from 10 mV under VCM to 20 mV over it, then back down.
vramp ramp 0 pwl(0 -10m 0.3m -10m 1.8m 20m 1.9m 20m 3.4m -10m 3.5m -10m)
bsource src 0 v = v(vcm) + v(ramp)
rsource src in 10k
cload in 0 1.2p

xlevel vdd 0 in thr vt vd adapt clk lvl above vbn vbp level_det
clvl lvl 0 20f
cabove above 0 5f

* as in the channel harness
.option gmin=1e-15 abstol=1e-14 rshunt=1e14

.control
set num_threads=1
option numdgt=12
save in thr lvl vcm vdd
tran 0.5u 3.5m 0 1u
let vcm0 = v(vcm)[0]
let half = v(vdd)[0] / 2
let lvl0 = v(lvl)[0]
if (vcm0 lt 0.3) | (vcm0 gt 1.3) | (lvl0 gt half)
  echo "lvl_trip: operating point failed, VCM $&vcm0, LVL $&lvl0"
  quit 1
end

* every edge, so chatter shows
meas tran rise_at when v(lvl)=$&half rise=1
meas tran fall_at when v(lvl)=$&half fall=1
meas tran rise_in find v(in) at=$&rise_at
meas tran rise_thr find v(thr) at=$&rise_at
meas tran fall_in find v(in) at=$&fall_at
meas tran fall_thr find v(thr) at=$&fall_at
let lvl_digital = v(lvl) gt half
let lvl_steps = abs(lvl_digital[1,length(lvl_digital)-1] - lvl_digital[0,length(lvl_digital)-2])
let edges = mean(lvl_steps) * length(lvl_steps)
let rise_mv = (rise_in - rise_thr) * 1e3
let fall_mv = (fall_in - fall_thr) * 1e3
let hysteresis_mv = rise_mv - fall_mv
echo "rise_mv = $&rise_mv"
echo "fall_mv = $&fall_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "edges = $&edges"
quit 0
.endc
.end
