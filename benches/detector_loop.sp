* Weapex detector loops: phase margin with the loop broken at FB

* supplies and bias
vdd vdd 0 {vdd}
ibias vdd ibias 100n
xbias vdd 0 ibias vbn vbp vcn vcp vcm vclp vclt vrp vrn bias
ibiasi vdd ibiasi 100n
xbiasi vdd 0 ibiasi vbni vbpi vcni vcpi vcmi vclpi vclti vrpi vrni bias

* input on VCM, clear off
bbase base 0 v = v(vcm)
vclrd clrd 0 0

* loop break
* Each loop is broken between HOLD and FB twice, in two copies of the cell: a series
* voltage in one and a shunt current in the other (Middlebrook's method), because the FB
* gate's capacitance is not negligible next to the hold at high frequency. The copies
* with current injection have their own bias cell, since the injected current swings
* their holds by volts, which would reach the other copies through the shared bias lines.

* peak loop, voltage injection
xpeakv vdd 0 base fbpv holdpv clrd vclp vbn vbp vcn vcp vrp peak_det
vinjpv fbpv holdpv dc 0 ac 1
itrackpv holdpv 0 dc 1n
csamplepv holdpv 0 100f

* peak loop, current injection
xpeaki vdd 0 base fbpi holdpi clrd vclpi vbni vbpi vcni vcpi vrpi peak_det
vinjpi fbpi holdpi dc 0
iinjpi 0 holdpi dc 0 ac 1
itrackpi holdpi 0 dc 1n
csamplepi holdpi 0 100f

* trough loop, voltage injection
xtroughv vdd 0 base fbtv holdtv clrd vclt vbn vbp vcn vcp vrn trough_det
vinjtv fbtv holdtv dc 0 ac 1
itracktv 0 holdtv dc 1n
csampletv holdtv 0 100f

* trough loop, current injection
xtroughi vdd 0 base fbti holdti clrd vclti vbni vbpi vcni vcpi vrni trough_det
vinjti fbti holdti dc 0
iinjti 0 holdti dc 0 ac 1
itrackti 0 holdti dc 1n
csampleti holdti 0 100f

.option abstol=1e-16 gmin=1e-16

.control
set num_threads=1

* 1 nA of tracking current
op
let trackok = abs(v(holdpv)-v(base)) lt 0.3 & abs(v(holdtv)-v(base)) lt 0.3
let errorp = (v(base)-v(holdpv))*1000
let errort = (v(holdtv)-v(base))*1000
echo "tracking error in mV, peak $&errorp, trough $&errort"
ac dec 20 10 100meg
let tv = -v(holdpv)/v(fbpv)
let ti = (1 + i(vinjpi)) / (-i(vinjpi))
let gain = mag((tv*ti - 1) / (tv + ti + 2))
let phase = 180/pi*cph((tv*ti - 1) / (tv + ti + 2))
meas ac fpeak when gain=1 fall=1 > /dev/null
meas ac phpeak find phase at=fpeak > /dev/null
let tv = -v(holdtv)/v(fbtv)
let ti = (1 + i(vinjti)) / (-i(vinjti))
let gain = mag((tv*ti - 1) / (tv + ti + 2))
let phase = 180/pi*cph((tv*ti - 1) / (tv + ti + 2))
meas ac ftrough when gain=1 fall=1 > /dev/null
meas ac phtrough find phase at=ftrough > /dev/null

* 100 nA of tracking current
* The OTA then runs near its output limit, so each hold sits up to 0.2 V from the input.
alter itrackpv dc = 100n
alter itrackpi dc = 100n
alter itracktv dc = 100n
alter itrackti dc = 100n
op
let trackok = abs(v(holdpv)-v(base)) lt 0.3 & abs(v(holdtv)-v(base)) lt 0.3
let errorp = (v(base)-v(holdpv))*1000
let errort = (v(holdtv)-v(base))*1000
echo "tracking error in mV, peak $&errorp, trough $&errort"
ac dec 20 10 100meg
let tv = -v(holdpv)/v(fbpv)
let ti = (1 + i(vinjpi)) / (-i(vinjpi))
let gain = mag((tv*ti - 1) / (tv + ti + 2))
let phase = 180/pi*cph((tv*ti - 1) / (tv + ti + 2))
meas ac fpeak when gain=1 fall=1 > /dev/null
meas ac phpeak find phase at=fpeak > /dev/null
let tv = -v(holdtv)/v(fbtv)
let ti = (1 + i(vinjti)) / (-i(vinjti))
let gain = mag((tv*ti - 1) / (tv + ti + 2))
let phase = 180/pi*cph((tv*ti - 1) / (tv + ti + 2))
meas ac ftrough when gain=1 fall=1 > /dev/null
meas ac phtrough find phase at=ftrough > /dev/null

if op1.trackok & op2.trackok
  let peak_pm_deg = 180 + min(ac1.phpeak, ac2.phpeak)
  let trough_pm_deg = 180 + min(ac1.phtrough, ac2.phtrough)
  echo "crossovers in Hz, peak $&ac1.fpeak $&ac2.fpeak, trough $&ac1.ftrough $&ac2.ftrough"
  print peak_pm_deg trough_pm_deg
else
  echo a loop lost track of its input
end
.endc

.end
