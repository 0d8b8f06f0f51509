Weapex selftest abort: TEST dropped during STEP, after which no LVL edge may follow
.include ../spice/weapex.spice
.include channel.inc

* TEST falls about 10 cycles into STEP, with the test step applied
.param thr_offset=10m
Vin in_src 0 0.9
Vrst rst_src 0 pwl(0 0 50u 0 50.01u {vdd})
Vtest test_src 0 pwl(0 0 100u 0 100.01u {vdd} 0.33m {vdd} 0.33001m 0)
Vclr clr_src 0 pwl(0 {vdd} 50u {vdd} 50.01u 0)
Vadapt adapt_src 0 0

.control
set num_threads=1
save aout vcm lvl peak trough xw.tstep xw.clrd
tran 1u 1.4m 0 2u
let vcm0 = vcm[0]
let offset0 = abs(aout[0] - vcm[0])
if (vcm0 gt 0.3) & (vcm0 lt 1.3) & (offset0 lt 0.1)
  meas tran t_step when v(xw.tstep)=0.9 rise=1
  meas tran t_release when v(xw.tstep)=0.9 fall=1
  if (t_release gt t_step) & (t_release lt 0.4m)
    let high = v(lvl) gt 0.9
    let points = length(high)
    let rises = high[1,points-1] * (1 - high[0,points-2]) * (time[1,points-1] gt 0.33m)
    let abort_edges = mean(rises) * (points - 1)
    echo "lvl_edges_after_abort = $&abort_edges"
    * holds 200 us after EXIT ends
    meas tran t_exit when v(xw.clrd)=0.9 fall=last
    let after_exit = t_exit + 200u
    meas tran peak_after find v(peak) at=$&after_exit
    meas tran trough_after find v(trough) at=$&after_exit
    let hold_after_abort_mv = abs(peak_after - trough_after) * 1e3
    echo "hold_after_abort_mv = $&hold_after_abort_mv"
  else
    echo "selftest_abort: TSTEP did not follow TEST"
  end
else
  echo "selftest_abort: operating point failed, VCM $&vcm0, AOUT offset $&offset0"
end
.endc
.end
