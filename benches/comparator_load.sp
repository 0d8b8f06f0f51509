* Weapex level detector in the adaptive mode: LVL and ABOVE trip points, kick on IN, input capacitance, supply current

* supplies and bias
* The level detector has its own supply source, so its current can be read.
vdd vdd 0 {vdd}
vddlvl vddlvl 0 {vdd}
ibias vdd ibias 100n
xbias vdd 0 ibias vbn vbp vcn vcp vcm vclp vclt vrp vrn ipr iprp vis vdd bias
* modes
vadapt adapt 0 {vdd}
vclk clk 0 pulse(0 {vdd} 5u 2n 2n 4.998u 10u)

* amplifier output, an ideal source through 100 k into 1.2 pF
* A coarse ramp of 100 uV per clock cycle finds the trip points. The control block then
* rewrites this source for ramps of 10 uV per cycle through each of them.
vramp ramp 0 pwl(0 -6m 100u -6m 1.1m 4m 2.1m -6m 2.2m -6m)
bsource src 0 v = v(vcm) + 1m + v(ramp) + v(vac)
vac vac 0 dc 0 ac 0
rsource src in 100k
cload in 0 1.2p

* references
* In the kick run VD toggles by 0.8 mV at each rising CLK edge through 300 k, as from the
* DAC, with IN between its two codes and VT out of the way above.
vtoggle toggle 0 pulse(-0.4m 0.4m 5u 2n 2n 9.998u 20u)
vkickon kickon 0 dc 0
bvd vdsrc 0 v = v(vcm) + 1m + v(toggle)*v(kickon)
vvdac vdsrc vdac dc 0 ac 0
rdac vdac vd 1
bvt vtsrc 0 v = v(vcm) + 1m - 1m + 4m*v(kickon)
vvtac vtsrc vt dc 0 ac 0
vthrac vt thr dc 0 ac 0

xlevel vddlvl 0 in thr vt vd adapt clk lvl above vbn vbp level_det
clvl lvl 0 20f
cabove above 0 5f

.control
set num_threads=1
set failed = 0
set half = 0.9
save vdd in src vd vt lvl above vcm vddlvl#branch vvdac#branch vvtac#branch vthrac#branch xlevel.tail

* operating point, adaptive mode with the clock low
op
let vcmop = v(vcm)
let tailop = v(xlevel.tail)
let vddop = v(vdd)
set vddval = "$&vddop"
if (vcmop lt 0.3) | (vcmop gt 1.3) | (tailop lt vcmop) | (tailop gt vddop)
  echo "comparators: operating point failed, VCM $&vcmop V, tail $&tailop V"
  set failed = 1
end

* input capacitance at 1 kHz, adaptive mode
* IN's own current is that through the 100 k less that of the 1.2 pF load.
alter @vac[acmag] = 1
ac lin 1 1k 1k
let yin = (v(src) - v(in)) / 100k / v(in)
let cap = imag(yin) / (2*pi*1k) - 1.2p
set cin_adapt = "$&cap"
alter @vac[acmag] = 0
alter @vvdac[acmag] = 1
ac lin 1 1k 1k
let cap = imag(-i(vvdac)) / (2*pi*1k)
set cvd_adapt = "$&cap"
alter @vvdac[acmag] = 0
alter @vvtac[acmag] = 1
ac lin 1 1k 1k
let cap = imag(-i(vvtac)) / (2*pi*1k)
set cvt_adapt = "$&cap"
alter @vvtac[acmag] = 0

* fixed mode, REF on THR
alter vadapt dc = 0
op
alter @vac[acmag] = 1
ac lin 1 1k 1k
let yin = (v(src) - v(in)) / 100k / v(in)
let cap = imag(yin) / (2*pi*1k) - 1.2p
set cin_fixed = "$&cap"
alter @vac[acmag] = 0
alter @vthrac[acmag] = 1
ac lin 1 1k 1k
let cap = imag(-i(vthrac)) / (2*pi*1k)
set cthr_fixed = "$&cap"
alter @vthrac[acmag] = 0

* fixed-mode supply current, IN held 3 mV below VD
tran 0.1u 100u 0 0.2u
meas tran ifixed avg vddlvl#branch from=50u to=100u > /dev/null
let idd = -ifixed * 1e9
set idd_fixed = "$&idd"
alter vadapt dc = $vddval

* coarse ramp
tran 0.1u 2.1m 0 0.5u
let dev = v(in) - v(vd)
let above_t = -1
let lvl_rise_t = -1
let lvl_fall_t = -1
meas tran above_t when v(above)=$half rise=1 td=100u > /dev/null
meas tran lvl_rise_t when v(lvl)=$half rise=1 td=100u > /dev/null
meas tran lvl_fall_t when v(lvl)=$half fall=1 td=1.1m > /dev/null
if (above_t lt 0) | (lvl_rise_t lt 0) | (lvl_fall_t lt 0)
  echo "comparators: coarse ramp missed a trip point, ABOVE $&above_t s, LVL $&lvl_rise_t s and $&lvl_fall_t s"
  set failed = 1
  let clk_coarse = 0
  let rise_coarse = 0
  let fall_coarse = -2m
else
  meas tran clk_coarse find dev at=$&above_t > /dev/null
  meas tran rise_coarse find dev at=$&lvl_rise_t > /dev/null
  meas tran fall_coarse find dev at=$&lvl_fall_t > /dev/null
end

* LVL edges on the coarse ramp, to catch chatter
let lvl_edges = 0
let index = 1
while index le 20
  let lvl_t = -1
  meas tran lvl_t when v(lvl)=$half cross=$&index > /dev/null
  if lvl_t lt 0
    break
  end
  let lvl_edges = lvl_edges + 1
  let index = index + 1
end
set lvl_edges = "$&lvl_edges"

* adaptive supply current at the bottom of the coarse ramp
meas tran iadapt avg vddlvl#branch from=60u to=200u > /dev/null
let idd = -iadapt * 1e9
set idd_adapt = "$&idd"

* fine ramp up through both rising trips, from below LVL's falling trip
* The ramp is 1 mV/ms, 10 uV per clock cycle.
let low = min(clk_coarse, rise_coarse) - 0.4m
let high = max(clk_coarse, rise_coarse) + 0.4m
let bottom = fall_coarse - 0.4m
let start = min(low, fall_coarse - 0.5m)
let t1 = 100u + (low - start) / 10
let t2 = t1 + (high - low) / 1
let t3 = t2 + 1u
let t4 = 100u + (high - bottom) / 1
let t5 = t4 + 1u
set high = "$&high"
set bottom = "$&bottom"
set t1 = "$&t1"
set t2 = "$&t2"
set t4 = "$&t4"
set t5 = "$&t5"
alter @vramp[pwl] = [ 0 $&start 100u $&start $&t1 $&low $&t2 $&high $&t3 $&high ]
tran 0.1u $t2 0 0.5u
let dev = v(in) - v(vd)
let above_t = -1
let lvl_rise_t = -1
meas tran above_t when v(above)=$half rise=1 td=$t1 > /dev/null
meas tran lvl_rise_t when v(lvl)=$half rise=1 td=$t1 > /dev/null
if (above_t lt 0) | (lvl_rise_t lt 0)
  echo "comparators: fine ramp up missed a trip point, ABOVE $&above_t s, LVL $&lvl_rise_t s"
  set failed = 1
else
  meas tran clk_rise find dev at=$&above_t > /dev/null
  meas tran lvl_rise find v(in) at=$&lvl_rise_t > /dev/null
  meas tran vt_rise find v(vt) at=$&lvl_rise_t > /dev/null
  meas tran in_rise find v(in) at=$&above_t > /dev/null
  let clk_trip = clk_rise * 1000
  let lvl_trip = (lvl_rise - vt_rise) * 1000
  let residual = (lvl_rise - in_rise) * 1000
  set clk_trip = "$&clk_trip"
  set lvl_trip = "$&lvl_trip"
  set residual = "$&residual"
  set lvl_rise = "$&lvl_rise"
end

* fine ramp down from above both rising trips through ABOVE's and LVL's falling trips
alter @vramp[pwl] = [ 0 $high 100u $high $t4 $bottom $t5 $bottom $t5 $bottom ]
tran 0.1u $t4 0 0.5u
let dev = v(in) - v(vd)
let above_t = -1
let lvl_fall_t = -1
meas tran above_t when v(above)=$half fall=1 td=100u > /dev/null
meas tran lvl_fall_t when v(lvl)=$half fall=1 td=100u > /dev/null
if (above_t lt 0) | (lvl_fall_t lt 0)
  echo "comparators: fine ramp down missed a trip point, ABOVE $&above_t s, LVL $&lvl_fall_t s"
  set failed = 1
else
  meas tran clk_fall find dev at=$&above_t > /dev/null
  meas tran lvl_fall find v(in) at=$&lvl_fall_t > /dev/null
  let clk_back = ($clk_trip / 1000 - clk_fall) * 1e6
  let hysteresis = ($lvl_rise - lvl_fall) * 1000
  set clk_back = "$&clk_back"
  set hysteresis = "$&hysteresis"
end

* kick on IN from VD's steps and the latch
* IN is held at ABOVE's trip point. VD steps by 0.8 mV, the DAC's step, and then by 3 mV,
* which flips the decision every cycle.
let trip = $clk_trip / 1000
alter @vramp[pwl] = [ 0 $&trip 1u $&trip 2u $&trip 3u $&trip 4u $&trip ]
alter vkickon dc = 1
alter rdac resistance = 300k
set flips = 0
set index = 1
foreach swing 0.4m 1.5m
  alter @vtoggle[pulse] = [ -$swing $swing 5u 2n 2n 9.998u 20u ]
  tran 0.02u 200u 0 0.05u
  let kick = v(in) - v(src)
  meas tran kick_max max kick from=60u to=200u > /dev/null
  meas tran kick_min min kick from=60u to=200u > /dev/null
  let kick_abs = max(abs(kick_max), abs(kick_min)) * 1e6
  if $index = 1
    set kick_small = "$&kick_abs"
  else
    set kick_large = "$&kick_abs"
  end
  let toggle_t = -1
  meas tran toggle_t when v(above)=$half cross=12 td=60u > /dev/null
  let flips = 0
  if toggle_t gt 0
    let flips = 1
  end
  echo "VD swing $swing: kick $&kick_abs uV, ABOVE follows the steps $&flips"
  set flips = "$&flips"
  if $index = 1
    set flips_small = "$flips"
  end
  let next = $index + 1
  set index = "$&next"
end
if $flips = 0
  echo "comparators: ABOVE did not follow 3 mV steps of VD"
  set failed = 1
end

if $failed = 0
  let clk_trip_mv = $clk_trip
  let lvl_trip_mv = $lvl_trip
  let residual_mv = $residual
  let hysteresis_mv = $hysteresis
  let clk_hysteresis_uv = $clk_back
  let lvl_edges = $lvl_edges
  let kick_uv = $kick_small
  let kick_flip_uv = $kick_large
  let clk_follows_dac_step = $flips_small
  let in_cap_ff = $cin_adapt * 1e15
  let in_cap_fixed_ff = $cin_fixed * 1e15
  let vd_cap_ff = $cvd_adapt * 1e15
  let vt_cap_ff = $cvt_adapt * 1e15
  let thr_cap_ff = $cthr_fixed * 1e15
  let idd_fixed_na = $idd_fixed
  let idd_adapt_na = $idd_adapt
  let extra_na = idd_adapt_na - idd_fixed_na
  print clk_trip_mv lvl_trip_mv residual_mv hysteresis_mv clk_hysteresis_uv lvl_edges kick_uv kick_flip_uv clk_follows_dac_step
  print in_cap_ff in_cap_fixed_ff vd_cap_ff vt_cap_ff thr_cap_ff idd_fixed_na idd_adapt_na extra_na
else
  echo measurement failed
  echo "trips $clk_trip $lvl_trip $residual $hysteresis $clk_back edges $lvl_edges kick $kick_small $kick_large"
end
.endc

.end
