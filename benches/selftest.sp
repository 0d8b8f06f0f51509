Weapex selftest: TEST raised, TOUT read at the end of READ_PEAK and READ_TROUGH
.include ../spice/weapex.spice
.include channel.inc

* TOUT starts far from VCM, as a floating bus can, so the clear in CLEAR must reach it
.ic v(tout)=1.5

.param thr_offset=10m
Vin in_src 0 0.9
Vrst rst_src 0 pwl(0 0 50u 0 50.01u {vdd})
Vtest test_src 0 pwl(0 0 100u 0 100.01u {vdd} 0.75m {vdd} 0.75001m 0)
Vclr clr_src 0 pwl(0 {vdd} 50u {vdd} 50.01u 0)
Vadapt adapt_src 0 0

.control
set num_threads=1

* design value k (Ct/Cf) VTST from python3 -m weapex.selftest_value --f-low 251.98 --f-high 8737.1,
* the lna_ac corners at tt on the schematic
let design_mv = 46.571
save aout vcm tout lvl ready peak trough xw.selp xw.clrd xw.tstep xw.selt
tran 1u 1.2m 0 2u
let vcm0 = vcm[0]
let offset0 = abs(aout[0] - vcm[0])
if (vcm0 gt 0.3) & (vcm0 lt 1.3) & (offset0 lt 0.1)
  set wr_singlescale
  set wr_vecnames
  wrdata selftest.dat v(tout) v(aout) v(xw.tstep) v(xw.selp) v(xw.selt) v(ready)

  * end of READ_PEAK is SELP falling, end of READ_TROUGH is READY rising
  meas tran t_peak when v(xw.selp)=0.9 fall=1
  meas tran t_trough when v(ready)=0.9 rise=1
  meas tran t_exit when v(xw.clrd)=0.9 fall=last
  if (t_trough gt t_peak + 50u) & (t_exit gt 0.75m)
    let read_peak = t_peak - 0.5u
    let read_trough = t_trough - 0.5u
    meas tran tout_peak find v(tout) at=$&read_peak
    meas tran tout_trough find v(tout) at=$&read_trough
    let ptp_mv = (tout_peak - tout_trough) * 1e3
    let ptp_error_pct = (ptp_mv - design_mv) / design_mv * 100
    echo "tout_ptp_mv = $&ptp_mv"
    echo "ptp_error_pct = $&ptp_error_pct"
    * holds 200 us after EXIT ends
    let after_exit = t_exit + 200u
    meas tran peak_after find v(peak) at=$&after_exit
    meas tran trough_after find v(trough) at=$&after_exit
    let hold_after_exit_mv = abs(peak_after - trough_after) * 1e3
    echo "hold_after_exit_mv = $&hold_after_exit_mv"
    * LVL edges after TEST falls would be false spikes
    let high = v(lvl) gt 0.9
    let points = length(high)
    let rises = high[1,points-1] * (1 - high[0,points-2]) * (time[1,points-1] gt 0.75m)
    let exit_edges = mean(rises) * (points - 1)
    echo "lvl_edges_after_exit = $&exit_edges"
  else
    echo "selftest: sequence out of order"
  end
else
  echo "selftest: operating point failed, VCM $&vcm0, AOUT offset $&offset0"
end
.endc
.end
