Weapex overload: a 2 mVpp biphasic spike, four times the specification's, through the whole channel
.include ../spice/weapex.spice
.include channel.inc

* The spike starts once the reset has settled and ends at 1.8 ms. Its tail is read 0.5 ms
* later, where a linear 240 Hz high-pass leaves 8.3 mV.
* The amplitude is a parameter, so the same deck sweeps the linear range.
.param thr_offset=10m t1=0.8m amp=1m
Bin in_src 0 V = 0.9 - {amp}*sin(2*pi*(time-t1)/1m)*u(time-t1)*u(t1+1m-time)
Vrst rst_src 0 pwl(0 0 50u 0 50.01u {vdd})
Vtest test_src 0 0
Vclr clr_src 0 0
Vadapt adapt_src 0 0

.control
set num_threads=1
save aout vcm in_src
tran 1u 2.4m 0 2u
let vcm0 = vcm[0]
let offset0 = abs(aout[0] - vcm[0])
let points = length(time)
let t_end = time[points - 1]
if (vcm0 gt 0.3) & (vcm0 lt 1.3) & (offset0 lt 0.1) & (t_end ge 2.39m)
  let dev = v(aout) - v(vcm)
  let before = 1
  let top = 0
  let bottom = 0
  let after = 1
  meas tran before find dev at=0.79m > /dev/null
  meas tran top max dev from=0.8m to=1.8m > /dev/null
  meas tran bottom min dev from=0.8m to=1.8m > /dev/null
  meas tran after find dev at=2.3m > /dev/null
  * the spike must reach AOUT at about 40 % of its ideal 100 times in both directions
  let in_low = 0
  meas tran in_low min v(in_src) from=0.8m to=1.8m > /dev/null
  let drive = 0.9 - in_low
  if (top gt 40*drive) & (bottom lt -40*drive)
    let baseline_mv = before * 1e3
    let swing_mv = (top - bottom) * 1e3
    let tail_mv = abs(after) * 1e3
    echo "baseline_mv = $&baseline_mv"
    let top_mv = top * 1e3
    let bottom_mv = bottom * 1e3
    echo "swing_mv = $&swing_mv"
    echo "top_mv = $&top_mv"
    echo "bottom_mv = $&bottom_mv"
    echo "tail_mv = $&tail_mv"
    set wr_vecnames
    set wr_singlescale
    wrdata overload.dat dev
  else
    echo "overload: no spike on AOUT, $&top V to $&bottom V"
  end
else
  echo "overload: operating point failed or run stopped at $&t_end s, VCM $&vcm0, AOUT offset $&offset0"
end
.endc
.end
