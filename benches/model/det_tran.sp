* model fit: hold offsets, tracking, droop and clear levels, and the level detector's thresholds

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* supplies and bias, with the pseudo-resistor replica as its load
vdd vdd 0 {vdd}
ibias vdd ibias 100n
xbias vdd 0 ibias vbn vbp vcn vcp vcm vclp vclt vrp vrn ipr iprp vis vdd bias
xrepipr1 ipr ipr vcm vcm sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrepipr2 ipr ipr vcm vcm sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrepiprp1 iprp iprp vcm vcm sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrepiprp2 iprp iprp vcm vcm sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input, 100 k source into the amplifier's 2 pF load
* +20 mV from 100 to 400 us, -20 mV from 600 to 900 us, holding to 2 ms, then a 20 us
* clear, and a slow 20 mV triangle across THR from 2.1 to 4.1 ms
bsource src 0 v = v(vcm) + v(shape)
vshape shape 0 pwl(0 0 100u 0 101u 20m 400u 20m 401u 0 600u 0 601u -20m 900u -20m 901u 0
+ 2.1m 0 3.1m 20m 4.1m 0)
rsource src aout 100k
cload aout 0 2p

* clears: 50 us at the start, 20 us at 2 ms
vclrd clrd 0 pwl(0 {vdd} 50u {vdd} 50.01u 0 2m 0 2.00001m {vdd} 2.02m {vdd} 2.02001m 0)

* detectors and level detector, loaded as in the channel
xpeak vdd 0 aout peak peak clrd vclp vbn vbp vcn vcp vrp peak_det
xtrough vdd 0 aout trough trough clrd vclt vbn vbp vcn vcp vrn trough_det
csamplep peak 0 100f
csamplet trough 0 100f
bthr thr 0 v = v(vcm) + 10m
xlevel vdd 0 aout thr thr vcm 0 0 lvl above vbn vbp level_det
clvl lvl 0 20f

.option abstol=1e-16 gmin=1e-16

.control
set num_threads=1
set wr_singlescale
save aout vcm peak trough lvl vclp
op
if abs(v(peak) - v(vclp)) gt 2m
  echo "det_tran: operating point did not clear the holds"
  quit 1
end
tran 0.5u 4.2m 0 2u
wrdata det_tran.dat v(aout) v(vcm) v(peak) v(trough) v(lvl)
quit 0
.endc
.end
