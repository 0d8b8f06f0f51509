* Weapex detector loops: phase margin with the loop broken at FB, and overshoot on a half-sine

* supplies and bias
vdd vdd 0 {vdd}
ibias vdd ibias 100n
xbias vdd 0 ibias vbn vbp vcn vcp vcm vclp vclt vrp vrn ipr iprp vis vdd bias
* replica load of the pseudo-resistor lines, as in lna: two units on each gate line,
* their sources and wells on VCM, where the middle nodes sit
xrepipr1 ipr ipr vcm vcm sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrepipr2 ipr ipr vcm vcm sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrepiprp1 iprp iprp vcm vcm sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrepiprp2 iprp iprp vcm vcm sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
ibiasi vdd ibiasi 100n
xbiasi vdd 0 ibiasi vbni vbpi vcni vcpi vcmi vclpi vclti vrpi vrni ipri iprpi visi vdd bias
* replica load of the pseudo-resistor lines, as in lna: two units on each gate line,
* their sources and wells on VCM, where the middle nodes sit
xrepipri1 ipri ipri vcmi vcmi sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrepipri2 ipri ipri vcmi vcmi sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrepiprpi1 iprpi iprpi vcmi vcmi sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrepiprpi2 iprpi iprpi vcmi vcmi sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input on VCM, with biphasic half-sines for the transient
* The positive lobes are for the peak loops and the negative ones for the trough loops. Each
* lobe has the shape of one half of a bench spike over 0.5 ms, so the tracking current falls
* through the low-current region in the last tens of microseconds before each extreme,
* where the margin is least. The first pair is 25 mV deep, a 500 uVpp spike at AOUT; the
* second, after a clear, is 7.5 mV deep, a 150 uVpp spike, where the currents are lower.
.param tstart=200u half=0.5m depth=25m tsmall=1.7m small=7.5m
bbase base 0 v = v(vcm)
+ + (time > tstart && time < tstart+half ? depth*sin(pi*(time-tstart)/half) : 0)
+ - (time >= tstart+half && time < tstart+2*half ? depth*sin(pi*(time-tstart-half)/half) : 0)
+ + (time > tsmall && time < tsmall+half ? small*sin(pi*(time-tsmall)/half) : 0)
+ - (time >= tsmall+half && time < tsmall+2*half ? small*sin(pi*(time-tsmall-half)/half) : 0)

* clears, enabled for the transient only
* The first 50 us and 20 us from 1.5 ms, so each pair of lobes starts from cleared holds
* that have acquired the baseline.
vclear clear 0 dc 0
bclrd clrd 0 v = (v(clear) > 0.5 && (time < 50u || (time > 1.5m && time < 1.52m))) ? v(vdd) : 0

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
set worstp = 360
set worstt = 360
set lowp = 360
set lowt = 360
set failed = 0

* tracking-current sweep
* Each point loads the holds with the current the loop must deliver. A failed operating
* point, a hold that lost its input or a gain that never crosses 1 marks the run failed.
* The margin from 100 pA up is the stability figure. Below 100 pA a spike's hold moves too
* little in the time left before its extreme to ring, which the transient shows, so 10 and
* 30 pA are printed on their own.
foreach track 1e-11 3e-11 1e-10 3e-10 1e-9 1e-8 1e-7
  alter itrackpv dc = $track
  alter itrackpi dc = $track
  alter itracktv dc = $track
  alter itrackti dc = $track
  destroy all
  op
  if length(v(holdpv)) = 0
    set failed = 1
  end
  let trackok = abs(v(holdpv)-v(base)) lt 0.3 & abs(v(holdtv)-v(base)) lt 0.3
  if trackok = 0
    set failed = 1
  end
  let errorp = (v(base)-v(holdpv))*1000
  let errort = (v(holdtv)-v(base))*1000
  let outp = v(xpeakv.out)
  let outt = v(xtroughv.out)
  echo "at $track A: tracking error peak $&errorp mV, trough $&errort mV, OTA outputs $&outp V, $&outt V"

  ac dec 40 10 100meg
  let tv = -v(holdpv)/v(fbpv)
  let ti = (1 + i(vinjpi)) / (-i(vinjpi))
  let gain = mag((tv*ti - 1) / (tv + ti + 2))
  let phase = 180/pi*cph((tv*ti - 1) / (tv + ti + 2))
  let fpeak = -1
  meas ac fpeak when gain=1 fall=1 > /dev/null
  if fpeak lt 0
    set failed = 1
  end
  meas ac phpeak find phase at=fpeak > /dev/null
  let pmpeak = 180 + phpeak
  let tv = -v(holdtv)/v(fbtv)
  let ti = (1 + i(vinjti)) / (-i(vinjti))
  let gain = mag((tv*ti - 1) / (tv + ti + 2))
  let phase = 180/pi*cph((tv*ti - 1) / (tv + ti + 2))
  let ftrough = -1
  meas ac ftrough when gain=1 fall=1 > /dev/null
  if ftrough lt 0
    set failed = 1
  end
  meas ac phtrough find phase at=ftrough > /dev/null
  let pmtrough = 180 + phtrough

  echo "at $track A: peak $&pmpeak deg at $&fpeak Hz, trough $&pmtrough deg at $&ftrough Hz"
  if $track lt 1e-10
    if pmpeak lt $lowp
      set lowp = "$&pmpeak"
    end
    if pmtrough lt $lowt
      set lowt = "$&pmtrough"
    end
  else
    if pmpeak lt $worstp
      set worstp = "$&pmpeak"
    end
    if pmtrough lt $worstt
      set worstt = "$&pmtrough"
    end
  end
end

* half-sine transient
* The tracking loads come off and CLRD is high for the first 50 us, so each hold starts
* from its clear level and acquires the baseline before the lobe.
alter itrackpv dc = 0
alter itrackpi dc = 0
alter itracktv dc = 0
alter itrackti dc = 0
alter vclear dc = 1
tran 0.2u 2.75m 0 0.5u

* overshoot over each input extreme, worst of the two depths
set peakover = -1000
set troughover = -1000
set names = ( 25 7.5 )
set starts = ( 150e-6 1.65e-3 )
set ends = ( 1.45e-3 2.72e-3 )
foreach index 1 2
  set tfrom = $starts[$index]
  set tto = $ends[$index]
  let inmax = 0
  let peakmax = -1
  let inmin = 0
  let troughmin = -1
  meas tran inmax max v(base) from=$tfrom to=$tto > /dev/null
  meas tran inmin min v(base) from=$tfrom to=$tto > /dev/null
  meas tran peakmax max v(holdpv) from=$tfrom to=$tto > /dev/null
  meas tran troughmin min v(holdtv) from=$tfrom to=$tto > /dev/null
  meas tran peakend find v(holdpv) at=$tto > /dev/null
  meas tran troughend find v(holdtv) at=$tto > /dev/null
  if (peakmax < 0) | (troughmin < 0)
    set failed = 1
  end
  let over = (peakmax - inmax) * 1000
  if over gt $peakover
    set peakover = "$&over"
  end
  let under = (inmin - troughmin) * 1000
  if under gt $troughover
    set troughover = "$&under"
  end
  let peakheld = (peakend - inmax) * 1000
  let troughheld = (inmin - troughend) * 1000
  echo "$names[$index] mV half-sine: overshoot peak $&over mV, trough $&under mV; held over the extreme at the end, peak $&peakheld mV, trough $&troughheld mV"
end

if $failed = 0
  let peak_pm_deg = $worstp
  let trough_pm_deg = $worstt
  let peak_pm_low_deg = $lowp
  let trough_pm_low_deg = $lowt
  let peak_overshoot_mv = $peakover
  let trough_overshoot_mv = $troughover
  print peak_pm_deg trough_pm_deg peak_pm_low_deg trough_pm_low_deg peak_overshoot_mv trough_overshoot_mv
else
  echo a loop lost track of its input or never crossed unity gain
end
.endc

.end
