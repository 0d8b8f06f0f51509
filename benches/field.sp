Weapex field: 500 uVpp, 20 Hz field potential with a 300 uVpp spike on its crest
.include ../spice/weapex.spice
.include channel.inc

* The field potential starts from a falling zero crossing at 0, and the spike is centred on
* its first crest (a minimum on IN) at 12.5 ms. AOUT inverts it and leads by about 85 deg at
* 20 Hz, so this sign carries AOUT up toward THR in the first few ms. With a rising start
* AOUT would stay below VCM until the spike and no LVL edge could ever be counted.
.param thr_offset=5m t_spike=12m
Bin in_src 0 V = 0.9 - 250u*sin(2*pi*20*time)
+ - 150u*sin(2*pi*(time-t_spike)/1m)*u(time-t_spike)*u(t_spike+1m-time)
Vrst rst_src 0 pwl(0 0 50u 0 50.01u {vdd})
Vtest test_src 0 0
Vclr clr_src 0 pwl(0 {vdd} 50u {vdd} 50.01u 0)
Vadapt adapt_src 0 0

* abstol and rshunt as in the amplifier benches. At 1e-15 the co-simulation still steps
* through the logic edges (1e-16 did not), at about twice the CPU time of the harness.
.option abstol=1e-15 rshunt=1e14

.control
set num_threads=1
save aout peak trough lvl vcm vdd xw.arst
tran 1u 13.4m 0 2u

let vcm0 = vcm[0]
let offset0 = abs(aout[0] - vcm[0])
let points = length(time)
let t_end = time[points - 1]
let half = v(vdd)[0] / 2
let arst_reset = 0
let arst_run = half * 2
meas tran arst_reset find v(xw.arst) at=40u > /dev/null
meas tran arst_run find v(xw.arst) at=200u > /dev/null
if (vcm0 gt 0.3) & (vcm0 lt 1.3) & (offset0 lt 0.1) & (t_end ge 13.39m)
  if (arst_reset gt half) & (arst_run lt half)

    * false spikes from the field potential
    let high = v(lvl) gt half
    let rises = high[1,points-1] * (1 - high[0,points-2]) * (time[1,points-1] gt 50.01u) * (time[1,points-1] lt 12m)
    let lvl_edges_before_spike = mean(rises) * (points - 1)
    echo "lvl_edges_before_spike = $&lvl_edges_before_spike"
    let field = v(aout) - v(vcm)
    let field_max = 1
    meas tran field_max max field from=50.01u to=12m > /dev/null
    if field_max lt 1
      let field_peak_mv = field_max * 1e3
      echo "field_peak_mv = $&field_peak_mv"
    end

    * spike error, sampled 1 ms after its first edge
    let t_edge = 0
    meas tran t_edge when v(lvl)=half rise=1 td=12m > /dev/null
    if (t_edge gt 12m) & (t_edge lt 12.4m)
      let t_sample = t_edge + 1m
      let t_window = t_edge - 0.6m
      let peak_held = 0
      let trough_held = 0
      let aout_max = 0
      let aout_min = 0
      meas tran peak_held find v(peak) at=$&t_sample > /dev/null
      meas tran trough_held find v(trough) at=$&t_sample > /dev/null
      meas tran aout_max max v(aout) from=$&t_window to=$&t_sample > /dev/null
      meas tran aout_min min v(aout) from=$&t_window to=$&t_sample > /dev/null
      let aout_ptp_mv = (aout_max - aout_min) * 1e3
      let held_ptp_mv = (peak_held - trough_held) * 1e3
      if (aout_ptp_mv gt 5) & (held_ptp_mv gt 0)
        let ptp_error_pct = abs(held_ptp_mv - aout_ptp_mv) / aout_ptp_mv * 100
        echo "aout_ptp_mv = $&aout_ptp_mv"
        echo "ptp_error_pct = $&ptp_error_pct"
      else
        echo "field: no spike on AOUT or holds reversed, AOUT $&aout_ptp_mv mV, held $&held_ptp_mv mV"
      end
    else
      echo "field: no LVL edge on the spike's first lobe"
    end
  else
    echo "field: sequencer did not move ARST, $&arst_reset V in reset, $&arst_run V after"
  end
else
  echo "field: operating point failed or run stopped at $&t_end s, VCM $&vcm0, AOUT offset $&offset0"
end
.endc
.end
