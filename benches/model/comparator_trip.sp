Weapex level detector, adaptive mode: the clocked comparator's trip by servo, then LVL's rising trip

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* supplies and bias
vdd vdd 0 {vdd}
ibias vdd ibias 100n
xbias vdd 0 ibias vbn vbp vcn vcp vcm vclp vclt vrp vrn ipr iprp vis vdd bias
vadapt adapt 0 {vdd}
vclk clk 0 pulse(0 {vdd} 0 2n 2n 5u 10u)

* references on one code: V_D 1 mV above VCM, V_T 10 codes (1 mV) under it, as the logic sets
bvd vd 0 v = v(vcm) + 1m
bvt vt 0 v = v(vcm)
ethr thr 0 vcm 0 1

* IN about V_D
* From 20 us IN moves against ABOVE, 100 uV a cycle to 0.4 ms and 10 uV a cycle to 0.55 ms,
* and dithers about the clocked trip. The servo then holds, IN drops 8 mV below it so LVL
* falls, rises to 1.5 mV below it and on at $SLOPE V/s to 5 mV above it, through LVL's
* rising trip.
vfast fast 0 pwl(0 10 0.4m 10 0.41m 1)
venable enable 0 pwl(0 0 20u 0 20.01u 1 0.55m 1 0.551m 0)
bdrive servo 0 i = v(enable) * v(fast) * 2 * (v(above) / {vdd} - 0.5)
cservo servo 0 1
rservo servo 0 1e12
.ic v(servo)=-0.3m
vramp ramp 0 pwl(0 0 0.55m 0 0.57m -8m 0.87m -1.5m $TSTOP 5m)
bin in 0 v = v(vd) + v(servo) + v(ramp)

xlevel vdd 0 in thr vt vd adapt clk lvl above vbn vbp level_det
clvl lvl 0 20f
cabove above 0 5f

.control
set num_threads=1
option numdgt=12
save in vd lvl above servo vdd
tran 0.1u $TSTOP 0 0.5u
let half = v(vdd)[0] / 2
meas tran clk_trip avg servo from=0.45m to=0.55m
meas tran rise when v(lvl)=$&half rise=1 td=0.57m
meas tran lvl_in find v(in) at=$&rise
meas tran vd_level find v(vd) at=$&rise
let clk_trip_mv = clk_trip * 1e3
let lvl_trip_mv = (lvl_in - vd_level) * 1e3 + 1
let residual_mv = (lvl_in - vd_level - clk_trip) * 1e3
echo "clk_trip_mv = $&clk_trip_mv"
echo "lvl_trip_mv = $&lvl_trip_mv"
echo "residual_mv = $&residual_mv"
quit 0
.endc
.end
