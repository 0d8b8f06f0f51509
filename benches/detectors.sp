* Weapex detectors: peak and trough pair on a 50 mVpp biphasic pulse

* supplies and bias
* The detector pair has its own supply source, so its current can be read.
vdd vdd 0 {vdd}
vdddet vdddet 0 {vdd}
ibias vdd ibias 100n
xbias vdd 0 ibias vbn vbp vcn vcp vcm vclp vclt vrp vrn ipr iprp vis vdd bias
* replica load of the pseudo-resistor lines, as in lna: two units on each gate line,
* their sources and wells on VCM, where the middle nodes sit
xrepipr1 ipr ipr vcm vcm sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrepipr2 ipr ipr vcm vcm sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrepiprp1 iprp iprp vcm vcm sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrepiprp2 iprp iprp vcm vcm sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* amplifier output, 100 k source into the amplifier's 2 pF load
* The spike rises first, as AOUT does in the chain. It starts 150 us after the clear ends,
* so both loops have settled on the baseline. At 3.3 ms a slow 150 mV biphasic wave takes
* both holds to the ends of the output range for the symmetric clear. Four single lobes
* follow, each cleared on its own: PEAK alone at +150 and +200 mV, then TROUGH alone at
* -150 and -200 mV, with the other hold on the baseline.
.param tstart=200u half=0.5m depth=25m tfull=3.3m full=150m
.param lobe=0.25m tone=4.6m tcase=0.5m
bsource src 0 v = v(vcm)
+ + (time > tstart && time < tstart+half ? depth*sin(pi*(time-tstart)/half) : 0)
+ - (time >= tstart+half && time < tstart+2*half ? depth*sin(pi*(time-tstart-half)/half) : 0)
+ + (time > tfull && time < tfull+half ? full*sin(pi*(time-tfull)/half) : 0)
+ - (time >= tfull+half && time < tfull+2*half ? full*sin(pi*(time-tfull-half)/half) : 0)
+ + (time > tone && time < tone+lobe ? 0.15*sin(pi*(time-tone)/lobe) : 0)
+ + (time > tone+tcase && time < tone+tcase+lobe ? 0.2*sin(pi*(time-tone-tcase)/lobe) : 0)
+ - (time > tone+2*tcase && time < tone+2*tcase+lobe ? 0.15*sin(pi*(time-tone-2*tcase)/lobe) : 0)
+ - (time > tone+3*tcase && time < tone+3*tcase+lobe ? 0.2*sin(pi*(time-tone-3*tcase)/lobe) : 0)
rsource src aout 100k
cload aout 0 2p

* clears
* CLRD is high for the first 50 us and for 20 us, the shortest CLR pulse, at 4.4 ms after
* the symmetric wave and 50 us after each single lobe. vclren turns it off for the
* operating point that finds the conducting levels.
.param tclear=4.4m wclear=20u
vclrsrc clrsrc 0 pwl(0 {vdd} 50u {vdd} 50.01u 0
+ {tclear} 0 {tclear+10n} {vdd} {tclear+wclear} {vdd} {tclear+wclear+10n} 0
+ {tclear+tcase} 0 {tclear+tcase+10n} {vdd} {tclear+tcase+wclear} {vdd} {tclear+tcase+wclear+10n} 0
+ {tclear+2*tcase} 0 {tclear+2*tcase+10n} {vdd} {tclear+2*tcase+wclear} {vdd} {tclear+2*tcase+wclear+10n} 0
+ {tclear+3*tcase} 0 {tclear+3*tcase+10n} {vdd} {tclear+3*tcase+wclear} {vdd} {tclear+3*tcase+wclear+10n} 0
+ {tclear+4*tcase} 0 {tclear+4*tcase+10n} {vdd} {tclear+4*tcase+wclear} {vdd} {tclear+4*tcase+wclear+10n} 0)
vclren clren 0 dc 1
bclrd clrd 0 v = v(clrsrc) * v(clren)

* level detector, as in the channel
bthr thr 0 v = v(vcm) + 10m
xlevel vdd 0 aout thr thr vcm 0 0 lvl above vbn vbp level_det
clvl lvl 0 20f
blvlmid lvlmid 0 v = v(lvl) - 0.5*v(vdd)

* detectors under test, each hold loaded by the 100 fF sampler
xpeak vdddet 0 aout peak peak clrd vclp vbn vbp vcn vcp vrp peak_det
xtrough vdddet 0 aout trough trough clrd vclt vbn vbp vcn vcp vrn trough_det
csamplep peak 0 100f
csamplet trough 0 100f
itrackp peak 0 dc 0
itrackt 0 trough dc 0

* open-loop copies for A0
* Each copy has its hold port driven to its own OTA output, so the rectifier carries
* nothing and only the OTA sets the output node. A servo through 1e15 Ohm holds that output
* at the level its twin takes while conducting 1 nA, and a 1 F cap on the inverting input
* keeps the servo out of the 10 mHz gain point. It is a resistor and not an inductor, whose
* L/dt would swamp the matrix at the small steps of the copies' supply ramp. The copies
* have their own supply, which ramps off over the first 12 us of the transient. The
* transient then starts from the copies' converged operating point: switched off before it,
* their nodes hung on gmin alone and the first step failed at some corners, and left on,
* they slowed the run eightfold.
vddol vddol 0 dc {vdd} pwl(0 {vdd} 2u {vdd} 12u 0)
bbase base 0 v = v(vcm)
vtest ina base dc 0 ac 1
vtargetp targetp 0 1.5
vtargett targett 0 0.25
bservop servop 0 v = v(vcm) + v(xpeakol.out) - v(targetp)
rservop servop fbp 1e15
cservop fbp 0 1
bservot servot 0 v = v(vcm) + v(xtroughol.out) - v(targett)
rservot servot fbt 1e15
cservot fbt 0 1
eholdp holdp 0 xpeakol.out 0 1
eholdt holdt 0 xtroughol.out 0 1
xpeakol vddol 0 ina fbp holdp 0 vclp vbn vbp vcn vcp vrp peak_det
xtroughol vddol 0 ina fbt holdt 0 vclt vbn vbp vcn vcp vrn trough_det

* fA currents decide the hold drift, so tolerances and gmin sit far below them
.option abstol=1e-16 gmin=1e-16

.control
set num_threads=1
set failed = 0
save aout vcm peak trough vclp vclt lvlmid clrd v(xpeak.out) v(xtrough.out) v(xpeakol.out) v(xtroughol.out)
+ vdd i(vdddet)

* operating point with the holds cleared
op
let opok = abs(v(peak)-v(vclp)) lt 2m & abs(v(trough)-v(vclt)) lt 2m
if opok = 0
  echo operating point did not clear the holds
  quit
end

* OTA output levels while each loop conducts 1 nA
alter vclren dc = 0
alter itrackp dc = 1n
alter itrackt dc = 1n
op
let levelok = abs(v(peak)-v(vcm)) lt 30m & abs(v(trough)-v(vcm)) lt 30m
if levelok = 0
  set failed = 1
end
let outp = v(xpeak.out)
let outt = v(xtrough.out)
echo "OTA outputs at 1 nA, peak $&outp V, trough $&outt V"
set levelp = "$&outp"
set levelt = "$&outt"
alter vclren dc = 1
alter itrackp dc = 0
alter itrackt dc = 0

* A0 of each OTA at its conducting level
alter vtargetp dc = $levelp
alter vtargett dc = $levelt
op
let servook = abs(v(xpeakol.out)-$levelp) lt 20m & abs(v(xtroughol.out)-$levelt) lt 20m
if servook = 0
  set failed = 1
end
ac lin 1 10m 10m
let gainp = db(mag(v(xpeakol.out)))
let gaint = db(mag(v(xtroughol.out)))
let gain = gainp
if gaint lt gainp
  let gain = gaint
end
echo "A0 in dB, peak $&gainp, trough $&gaint"

set a0 = "$&gain"

* A 0.5 us print step made the first time step too large to converge at the ss_hot crossing.
tran 0.1u 6.45m 0 2u
let dev = v(aout) - v(vcm)
let gap = v(peak) - v(trough)

* own peak-to-trough of the shared input node
meas tran top max v(aout) from=200u to=1.3m > /dev/null
meas tran bottom min v(aout) from=200u to=1.3m > /dev/null

* sample 1 ms after the first LVL edge
let tlvl = -1
meas tran tlvl when v(lvlmid)=0 rise=1 > /dev/null
if tlvl lt 0
  set failed = 1
end
let tsample = tlvl + 1m
meas tran gapsample find gap at=tsample > /dev/null
meas tran peaksample find v(peak) at=tsample > /dev/null
meas tran troughsample find v(trough) at=tsample > /dev/null
let peakerror = (peaksample - top) * 1000
let trougherror = (bottom - troughsample) * 1000
echo "hold errors at the sample, peak $&peakerror mV, trough $&trougherror mV"
let ptp = top - bottom
let error = abs(gapsample - ptp) / ptp * 100
set ptperror = "$&error"

* droop over the 1 ms after the pulse, drift over the next 1 ms
meas tran gapend find gap at=1.2m > /dev/null
meas tran gaplater find gap at=2.2m > /dev/null
meas tran peaka find v(peak) at=2.2m > /dev/null
meas tran peakb find v(peak) at=3.2m > /dev/null
meas tran trougha find v(trough) at=2.2m > /dev/null
meas tran troughb find v(trough) at=3.2m > /dev/null
let droop = abs(gaplater - gapend) * 1000
let peakdrift = (peaka - peakb) * 1e6
let troughdrift = (troughb - trougha) * 1e6
set droop = "$&droop"
meas tran supply avg i(vdddet) from=2.2m to=3.2m > /dev/null
let supply = -supply * 1e9
echo "detector pair supply current $&supply nA while holding"
set peakdrift = "$&peakdrift"
set troughdrift = "$&troughdrift"

* clear margins
* Each is taken 0.5 us after CLRD falls. The clear switch is off by then and its release
* charge is on the hold, while the parked OTA output has not yet come back to the rectifier.
set cases = ( symmetric peak_150 peak_200 trough_150 trough_200 )
set margin = 1000
set index = 1
foreach tclear 4.4e-3 4.9e-3 5.4e-3 5.9e-3 6.4e-3
  let tafter = $tclear + 20.5u
  let peakfull = -1
  let troughfull = -1
  let peakclear = -1
  let troughclear = -1
  let vcmclear = -1
  meas tran peakfull find v(peak) at=$tclear > /dev/null
  meas tran troughfull find v(trough) at=$tclear > /dev/null
  meas tran peakclear find v(peak) at=$&tafter > /dev/null
  meas tran troughclear find v(trough) at=$&tafter > /dev/null
  meas tran vcmclear find v(vcm) at=$&tafter > /dev/null
  if (peakfull < 0) | (troughfull < 0) | (peakclear < 0) | (troughclear < 0) | (vcmclear < 0)
    set failed = 1
  end
  let fullp = (peakfull - vcmclear) * 1000
  let fullt = (troughfull - vcmclear) * 1000
  let marginp = (vcmclear - peakclear) * 1000
  let margint = (troughclear - vcmclear) * 1000
  echo "clear $cases[$index]: holds before it $&fullp mV, $&fullt mV; margins after it, peak $&marginp mV, trough $&margint mV"
  if marginp lt $margin
    set margin = "$&marginp"
  end
  if margint lt $margin
    set margin = "$&margint"
  end
  let next = $index + 1
  set index = "$&next"
end

if $failed = 0
  let ptp_error_pct = $ptperror
  let a0_db = $a0
  let droop_mv = $droop
  let peak_drift_uv_ms = $peakdrift
  let trough_drift_uv_ms = $troughdrift
  let clear_margin_mv = $margin
  print ptp_error_pct a0_db droop_mv peak_drift_uv_ms trough_drift_uv_ms clear_margin_mv
else
  echo measurement failed
end
.endc

.end
