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
* IN sits 3 mV below VD at the start, ramps 10 uV per clock cycle to 2 mV above it and back.
vramp ramp 0 pwl(0 -3m 100u -3m 5.1m 2m 10.1m -3m)
vrampon rampon 0 dc 1
bsource src 0 v = v(vcm) + 1m + v(ramp)*v(rampon) + v(vac)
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
if (vcmop lt 0.6) | (vcmop gt 0.9) | (tailop lt vcmop) | (tailop gt vddop)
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

* ramp through both trip regions
tran 0.1u 10.1m 0 0.2u
let dev = v(in) - v(vd)
let above_t = -1
let lvl_rise_t = -1
let lvl_fall_t = -1
let above_fall_t = -1
meas tran above_t when v(above)=$half rise=1 td=100u > /dev/null
meas tran above_fall_t when v(above)=$half fall=1 td=5.1m > /dev/null
meas tran lvl_rise_t when v(lvl)=$half rise=1 td=100u > /dev/null
meas tran lvl_fall_t when v(lvl)=$half fall=1 td=5.1m > /dev/null
if (above_t lt 0) | (lvl_rise_t lt 0) | (lvl_fall_t lt 0) | (above_fall_t lt 0)
  echo "comparators: a trip point is missing, ABOVE $&above_t s, LVL $&lvl_rise_t s and $&lvl_fall_t s"
  set failed = 1
else
  meas tran clk_rise find dev at=$&above_t > /dev/null
  meas tran clk_fall find dev at=$&above_fall_t > /dev/null
  meas tran lvl_rise find v(in) at=$&lvl_rise_t > /dev/null
  meas tran lvl_fall find v(in) at=$&lvl_fall_t > /dev/null
  meas tran vt_rise find v(vt) at=$&lvl_rise_t > /dev/null
  let clk_trip = clk_rise * 1000
  let lvl_trip = (lvl_rise - vt_rise) * 1000
  let clk_back = (clk_rise - clk_fall) * 1e6
  let hysteresis = (lvl_rise - lvl_fall) * 1000
  let residual = lvl_trip - clk_trip - 1.0
  echo "ABOVE falls $&clk_back uV below its rise"
  set clk_trip = "$&clk_trip"
  set lvl_trip = "$&lvl_trip"
  set clk_back = "$&clk_back"
  set hysteresis = "$&hysteresis"
  set residual = "$&residual"
end

* LVL edges on the whole ramp, to catch chatter
let lvl_edges = 0
let index = 1
let lvl_t = 0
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

* adaptive supply current at the bottom of the ramp
meas tran iadapt avg vddlvl#branch from=100u to=600u > /dev/null
let idd = -iadapt * 1e9
set idd_adapt = "$&idd"

* kick on IN from VD's steps and the latch
alter vrampon dc = 0
alter vkickon dc = 1
alter rdac resistance = 300k
tran 0.01u 400u 0 0.02u
let kick = v(in) - v(src)
meas tran kick_max max kick from=200u to=400u > /dev/null
meas tran kick_min min kick from=200u to=400u > /dev/null
meas tran above_toggles when v(above)=$half cross=10 td=200u > /dev/null
let kick_uv = max(abs(kick_max), abs(kick_min)) * 1e6

if $failed = 0
  let clk_trip_mv = $clk_trip
  let lvl_trip_mv = $lvl_trip
  let residual_mv = $residual
  let hysteresis_mv = $hysteresis
  let clk_memory_uv = $clk_back
  let lvl_edges = $lvl_edges
  let in_cap_ff = $cin_adapt * 1e15
  let in_cap_fixed_ff = $cin_fixed * 1e15
  let vd_cap_ff = $cvd_adapt * 1e15
  let vt_cap_ff = $cvt_adapt * 1e15
  let thr_cap_ff = $cthr_fixed * 1e15
  let idd_fixed_na = $idd_fixed
  let idd_adapt_na = $idd_adapt
  let extra_na = idd_adapt_na - idd_fixed_na
  print clk_trip_mv lvl_trip_mv residual_mv hysteresis_mv clk_memory_uv lvl_edges kick_uv
  print in_cap_ff in_cap_fixed_ff vd_cap_ff vt_cap_ff thr_cap_ff idd_fixed_na idd_adapt_na extra_na
else
  echo measurement failed
end
.endc

.end
