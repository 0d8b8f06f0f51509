* lna headroom: least saturation margin of the input pair, tail and cascodes

* supplies and bias
vdd VDD 0 {vdd}
vss VSS 0 0
ibias VDD IBIAS 100n
xbias VDD VSS IBIAS VBN VBP VCN VCP VCM VCLP VCLT VRP VRN IPR bias

* amplifier, test plate on VSS
* ARST is held by mode: 0 runs normally, 1 closes the reset switches.
xdut VDD VSS IN INREF CTB ARST AOUT VCM VBN VBP VCN VCP IPR lna
vctb CTB 0 0
vmode mode 0 0
barst ARST 0 v = v(VDD)*v(mode)

* electrodes through Rs
rsin 0 IN 10k
rsref 0 INREF 10k

* next stages, holds tracking, clear off
xpeak VDD VSS AOUT PEAK PEAK CLRD VCLP VBN VBP VCN VCP VRP peak_det
xtrough VDD VSS AOUT TROUGH TROUGH CLRD VCLT VBN VBP VCN VCP VRN trough_det
xlevel VDD VSS AOUT THR LVL VBN VBP level_det
vclrd CLRD 0 0
vthr THR VCM 10m

* thermal voltage
but ut 0 v = 8.617333e-5*(temper + 273.15)

.control
set num_threads=1
set worst = 10
set failed = 0

* Two operating points: in normal operation gmin at the reset switches pulls the OTA
* inputs below VCM, and with the reset closed they sit on VCM as on silicon.
foreach mode 0 1
  alter vmode dc = $mode
  setplot const
  let ok = 0
  op
  let ok = length(v(aout))
  if ok = 0
    set failed = 1
    break
  end

  * saturation voltage: 4 UT in weak inversion, overdrive in strong inversion
  foreach device xinm xinp xtail0 xtail1 xtail2 xtail3 xtail4 xtail5 xtail6 xtail7 xtail8 xtail9 xcaspm xcaspp
    let vsat = max(4*v(ut), abs(@m.xdut.{$device}.msky130_fd_pr__pfet_01v8[vgs]) - abs(@m.xdut.{$device}.msky130_fd_pr__pfet_01v8[vth]))
    let margin = abs(@m.xdut.{$device}.msky130_fd_pr__pfet_01v8[vds]) - vsat
    if margin < $worst
      set worst = $&margin
    end
  end
  foreach device xcasnm xcasnp
    let vsat = max(4*v(ut), abs(@m.xdut.{$device}.msky130_fd_pr__nfet_01v8[vgs]) - abs(@m.xdut.{$device}.msky130_fd_pr__nfet_01v8[vth]))
    let margin = abs(@m.xdut.{$device}.msky130_fd_pr__nfet_01v8[vds]) - vsat
    if margin < $worst
      set worst = $&margin
    end
  end
end

if $failed = 0
  let headroom = $worst*1000
  echo headroom_mv = $&headroom
end
.endc

.end
