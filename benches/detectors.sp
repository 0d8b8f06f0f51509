* Weapex detectors: peak and trough pair on a 50 mVpp biphasic pulse

* supplies and bias
vdd vdd 0 {vdd}
ibias vdd ibias 100n
xbias vdd 0 ibias vbn vbp vcn vcp vcm vclp vclt vrp vrn bias

* biphasic pulse on VCM, 100 k source into the amplifier's 2 pF load
* The pulse starts 150 us after the clear ends, so both loops have settled on the baseline.
.param tstart=200u half=0.5m depth=25m
bsource src 0 v = v(vcm)
+ - (time > tstart && time < tstart+half ? depth*sin(pi*(time-tstart)/half) : 0)
+ + (time >= tstart+half && time < tstart+2*half ? depth*sin(pi*(time-tstart-half)/half) : 0)
rsource src aout 100k
cload aout 0 2p

* clear for the first 50 us
vclrd clrd 0 pwl(0 {vdd} 50u {vdd} 50.01u 0)

* detectors under test, each hold loaded by the 100 fF sampler
xpeak vdd 0 aout peak peak clrd vclp vbn vbp vcn vcp vrp peak_det
xtrough vdd 0 aout trough trough clrd vclt vbn vbp vcn vcp vrn trough_det
csamplep peak 0 100f
csamplet trough 0 100f

* open-loop copies for A0
* Each copy has its rectifier gate at the rail, so only the OTA loads its output. A servo
* through 1e9 H holds that output where its twin sat while acquiring, and a 1 F
* cap on the inverting input keeps the servo out of the 10 mHz gain point.
bbase base 0 v = v(vcm)
vtest ina base dc 0 ac 1
vtargetp targetp 0 1.3
vtargett targett 0 0.45
bservop servop 0 v = v(vcm) + v(xpeakol.out) - v(targetp)
lservop servop fbp 1e9
cservop fbp 0 1
bservot servot 0 v = v(vcm) + v(xtroughol.out) - v(targett)
lservot servot fbt 1e9
cservot fbt 0 1
xpeakol vdd 0 ina fbp base 0 vclp vbn vbp vcn vcp vdd peak_det
xtroughol vdd 0 ina fbt base 0 vclt vbn vbp vcn vcp 0 trough_det

* fA currents decide the hold drift, so tolerances and gmin sit far below them
.option abstol=1e-16 gmin=1e-16

.control
set num_threads=1
save v(aout) v(vcm) v(peak) v(trough) v(vclp) v(vclt) v(xpeak.out) v(xtrough.out)
+ v(xpeakol.out) v(xtroughol.out)

* operating point with the holds cleared
op
let opok = abs(v(peak)-v(vclp)) lt 2m & abs(v(trough)-v(vclt)) lt 2m
if opok = 0
  echo operating point did not clear the holds
  quit
end

tran 0.5u 3.3m 0 2u
let dev = v(aout) - v(vcm)
let gap = v(peak) - v(trough)

* OTA output levels at the top and bottom of the pulse, where each hold is acquired
meas tran outp find v(xpeak.out) at=950u > /dev/null
meas tran outt find v(xtrough.out) at=450u > /dev/null

* own peak-to-trough of the shared input node
meas tran top max v(aout) from=200u to=1.3m > /dev/null
meas tran bottom min v(aout) from=200u to=1.3m > /dev/null

* sample 1 ms after the first threshold crossing, 10 mV from VCM
let tcross = -1
meas tran tcross when dev=-10m fall=1 > /dev/null
let tsample = tcross + 1m
meas tran gapsample find gap at=tsample > /dev/null

* droop over the 1 ms after the pulse, drift over the next 1 ms
meas tran gapend find gap at=1.2m > /dev/null
meas tran gaplater find gap at=2.2m > /dev/null
meas tran peaka find v(peak) at=2.2m > /dev/null
meas tran peakb find v(peak) at=3.2m > /dev/null
meas tran trougha find v(trough) at=2.2m > /dev/null
meas tran troughb find v(trough) at=3.2m > /dev/null

* A0 of each OTA at the level it acquires at
alter vtargetp dc = $&outp
alter vtargett dc = $&outt
op
let servook = abs(v(xpeakol.out)-tran1.outp) lt 20m & abs(v(xtroughol.out)-tran1.outt) lt 20m
ac lin 1 10m 10m
let gainp = db(mag(v(xpeakol.out)))
let gaint = db(mag(v(xtroughol.out)))
let gain = gainp
if gaint lt gainp
  let gain = gaint
end
echo "A0 in dB, peak $&gainp, trough $&gaint"

if tran1.tcross gt 0 & op2.servook
  let ptp = tran1.top - tran1.bottom
  let ptp_error_pct = abs(tran1.gapsample - ptp) / ptp * 100
  let a0_db = gain
  let droop_mv = abs(tran1.gaplater - tran1.gapend) * 1000
  let peak_drift_uv_ms = (tran1.peaka - tran1.peakb) * 1e6
  let trough_drift_uv_ms = (tran1.troughb - tran1.trougha) * 1e6
  print ptp_error_pct a0_db droop_mv peak_drift_uv_ms trough_drift_uv_ms
else
  echo measurement failed
end
.endc

.end
