Weapex adapt_dac: every code of both selectors, then V_D's settling on the level detector

* supplies and bias
* The DAC has its own supply source, so its current can be read.
vdd vdd 0 {vdd}
vdddac vdddac 0 {vdd}
ibias vdd ibias 100n
xbias vdd 0 ibias vbn vbp vcn vcp vcm vclp vclt vrp vrn ipr iprp vis vdd bias

* codes
* Each selector's code is a DC part in sixteens, set between operating points, plus a step
* source that is 0 at DC and swings V_D between 124 and 132 every 10 us in the transient.
vadapt adapt 0 0
vcoded coded_dc 0 0
vcodet codet_dc 0 0
vstep coded_step 0 pulse(0 8 10u 2n 2n 10u 20u)
bcoded coded 0 v = 16*v(coded_dc) + v(coded_step)
bcodet codet 0 v = 16*v(codet_dc)

* bits from the codes in both polarities, each with a 2 ns edge from 1 k and 2 fF
.func bit(code, weight) {vdd*(floor((code+0.5)/weight) - 2*floor((code+0.5)/(2*weight)))}
bd7 d7_logic 0 v = bit(v(coded), 128)
bd7n d7n_logic 0 v = {vdd} - bit(v(coded), 128)
bd6 d6_logic 0 v = bit(v(coded), 64)
bd6n d6n_logic 0 v = {vdd} - bit(v(coded), 64)
bd5 d5_logic 0 v = bit(v(coded), 32)
bd5n d5n_logic 0 v = {vdd} - bit(v(coded), 32)
bd4 d4_logic 0 v = bit(v(coded), 16)
bd4n d4n_logic 0 v = {vdd} - bit(v(coded), 16)
bd3 d3_logic 0 v = bit(v(coded), 8)
bd3n d3n_logic 0 v = {vdd} - bit(v(coded), 8)
bd2 d2_logic 0 v = bit(v(coded), 4)
bd2n d2n_logic 0 v = {vdd} - bit(v(coded), 4)
bd1 d1_logic 0 v = bit(v(coded), 2)
bd1n d1n_logic 0 v = {vdd} - bit(v(coded), 2)
bd0 d0_logic 0 v = bit(v(coded), 1)
bd0n d0n_logic 0 v = {vdd} - bit(v(coded), 1)
bt7 t7_logic 0 v = bit(v(codet), 128)
bt7n t7n_logic 0 v = {vdd} - bit(v(codet), 128)
bt6 t6_logic 0 v = bit(v(codet), 64)
bt6n t6n_logic 0 v = {vdd} - bit(v(codet), 64)
bt5 t5_logic 0 v = bit(v(codet), 32)
bt5n t5n_logic 0 v = {vdd} - bit(v(codet), 32)
bt4 t4_logic 0 v = bit(v(codet), 16)
bt4n t4n_logic 0 v = {vdd} - bit(v(codet), 16)
bt3 t3_logic 0 v = bit(v(codet), 8)
bt3n t3n_logic 0 v = {vdd} - bit(v(codet), 8)
bt2 t2_logic 0 v = bit(v(codet), 4)
bt2n t2n_logic 0 v = {vdd} - bit(v(codet), 4)
bt1 t1_logic 0 v = bit(v(codet), 2)
bt1n t1n_logic 0 v = {vdd} - bit(v(codet), 2)
bt0 t0_logic 0 v = bit(v(codet), 1)
bt0n t0n_logic 0 v = {vdd} - bit(v(codet), 1)
rd7 d7_logic d7 1k
cd7 d7 0 2f
rd7n d7n_logic d7n 1k
cd7n d7n 0 2f
rd6 d6_logic d6 1k
cd6 d6 0 2f
rd6n d6n_logic d6n 1k
cd6n d6n 0 2f
rd5 d5_logic d5 1k
cd5 d5 0 2f
rd5n d5n_logic d5n 1k
cd5n d5n 0 2f
rd4 d4_logic d4 1k
cd4 d4 0 2f
rd4n d4n_logic d4n 1k
cd4n d4n 0 2f
rd3 d3_logic d3 1k
cd3 d3 0 2f
rd3n d3n_logic d3n 1k
cd3n d3n 0 2f
rd2 d2_logic d2 1k
cd2 d2 0 2f
rd2n d2n_logic d2n 1k
cd2n d2n 0 2f
rd1 d1_logic d1 1k
cd1 d1 0 2f
rd1n d1n_logic d1n 1k
cd1n d1n 0 2f
rd0 d0_logic d0 1k
cd0 d0 0 2f
rd0n d0n_logic d0n 1k
cd0n d0n 0 2f
rt7 t7_logic t7 1k
ct7 t7 0 2f
rt7n t7n_logic t7n 1k
ct7n t7n 0 2f
rt6 t6_logic t6 1k
ct6 t6 0 2f
rt6n t6n_logic t6n 1k
ct6n t6n 0 2f
rt5 t5_logic t5 1k
ct5 t5 0 2f
rt5n t5n_logic t5n 1k
ct5n t5n 0 2f
rt4 t4_logic t4 1k
ct4 t4 0 2f
rt4n t4n_logic t4n 1k
ct4n t4n 0 2f
rt3 t3_logic t3 1k
ct3 t3 0 2f
rt3n t3n_logic t3n 1k
ct3n t3n 0 2f
rt2 t2_logic t2 1k
ct2 t2 0 2f
rt2n t2n_logic t2n 1k
ct2n t2n 0 2f
rt1 t1_logic t1 1k
ct1 t1 0 2f
rt1n t1n_logic t1n 1k
ct1n t1n 0 2f
rt0 t0_logic t0 1k
ct0 t0 0 2f
rt0n t0n_logic t0n 1k
ct0n t0n 0 2f

* DAC under test, loaded by the level detector with AOUT at VCM and its clock running, each
* code change on a rising edge as the logic makes it
xdac vdddac 0 vcm vbp vbn adapt d7 d6 d5 d4 d3 d2 d1 d0 d7n d6n d5n d4n d3n d2n d1n d0n
+ t7 t6 t5 t4 t3 t2 t1 t0 t7n t6n t5n t4n t3n t2n t1n t0n vd vt adapt_dac
vclk clk 0 pulse(0 {vdd} 0 2n 2n 5u 10u)
ethr thr 0 vcm 0 1
xlevel vdd 0 vcm thr vt vd adapt clk lvl above vbn vbp level_det

.option gmin=1e-15 rshunt=1e14

.control
set num_threads=1
option numdgt=12
* A step is 0.1 mV on 0.76 V, and the default reltol's 76 uV would be most of one.
option reltol=1e-7

* ADAPT low: the DAC's leakage and VCM at rest
op
let vcm_off = v(vcm)
let supply = v(vdd)
echo "dac_off $&vcm_off $&vdddac#branch"

* ADAPT high: each coarse segment's taps, both selectors on the same segment
* With no DC current in the fine trees, each code's output is its fine tap.
alter vadapt dc = $&supply
foreach segment 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter vcoded dc = $segment
  alter vcodet dc = $segment
  op
  echo "dac_rest $segment $&v(vcm) $&v(xdac.centre) $&vdddac#branch"
  echo "dac_tap d $segment 0 $&v(xdac.xseld.low)"
  echo "dac_tap t $segment 0 $&v(xdac.xselt.low)"
  echo "dac_tap d $segment 1 $&v(xdac.xseld.f1)"
  echo "dac_tap t $segment 1 $&v(xdac.xselt.f1)"
  echo "dac_tap d $segment 2 $&v(xdac.xseld.f2)"
  echo "dac_tap t $segment 2 $&v(xdac.xselt.f2)"
  echo "dac_tap d $segment 3 $&v(xdac.xseld.f3)"
  echo "dac_tap t $segment 3 $&v(xdac.xselt.f3)"
  echo "dac_tap d $segment 4 $&v(xdac.xseld.f4)"
  echo "dac_tap t $segment 4 $&v(xdac.xselt.f4)"
  echo "dac_tap d $segment 5 $&v(xdac.xseld.f5)"
  echo "dac_tap t $segment 5 $&v(xdac.xselt.f5)"
  echo "dac_tap d $segment 6 $&v(xdac.xseld.f6)"
  echo "dac_tap t $segment 6 $&v(xdac.xselt.f6)"
  echo "dac_tap d $segment 7 $&v(xdac.xseld.f7)"
  echo "dac_tap t $segment 7 $&v(xdac.xselt.f7)"
  echo "dac_tap d $segment 8 $&v(xdac.xseld.f8)"
  echo "dac_tap t $segment 8 $&v(xdac.xselt.f8)"
  echo "dac_tap d $segment 9 $&v(xdac.xseld.f9)"
  echo "dac_tap t $segment 9 $&v(xdac.xselt.f9)"
  echo "dac_tap d $segment 10 $&v(xdac.xseld.f10)"
  echo "dac_tap t $segment 10 $&v(xdac.xselt.f10)"
  echo "dac_tap d $segment 11 $&v(xdac.xseld.f11)"
  echo "dac_tap t $segment 11 $&v(xdac.xselt.f11)"
  echo "dac_tap d $segment 12 $&v(xdac.xseld.f12)"
  echo "dac_tap t $segment 12 $&v(xdac.xselt.f12)"
  echo "dac_tap d $segment 13 $&v(xdac.xseld.f13)"
  echo "dac_tap t $segment 13 $&v(xdac.xselt.f13)"
  echo "dac_tap d $segment 14 $&v(xdac.xseld.f14)"
  echo "dac_tap t $segment 14 $&v(xdac.xselt.f14)"
  echo "dac_tap d $segment 15 $&v(xdac.xseld.f15)"
  echo "dac_tap t $segment 15 $&v(xdac.xselt.f15)"
end

* V_D between 124 and 132 every 10 us on the level detector's input, V_T at 128
alter vcoded dc = 7.75
alter vcodet dc = 8
option reltol=1e-6
save vd vt vcm
tran 5n 60u 0 20n
set wr_singlescale
set wr_vecnames
wrdata dac.dat v(vd) v(vt) v(vcm)
.endc
.end
