Weapex adapt_dac: 8-code steps of VD near code 128, then every code on both selectors

* supplies and bias
* The DAC has its own supply source, so its current can be read.
vdd vdd 0 {vdd}
vdddac vdddac 0 {vdd}
ibias vdd ibias 100n
xbias vdd 0 ibias vbn vbp vcn vcp vcm vclp vclt vrp vrn ipr iprp vis vdd bias

* transient codes
* ADAPT is low until tadapt. VT then holds code 128 while VD steps between 124 and 132 every
* thold from tstep.
.param tedge=2n tadapt=10u tstep=60u thold=25u tstop={tstep+4*thold}
vadapt adapt_logic 0 pwl(0 0 {tadapt} 0 {tadapt+tedge} {vdd})
radapt adapt_logic adapt 1k
cadapt adapt 0 2f
vcoded coded 0 pulse(124 132 {tstep} 1p 1p {thold} {2*thold})
vcodet codet 0 128

* bits, each with a 2 ns edge from 1 k and 2 fF
bd7 d7_logic 0 v = {vdd}*(floor((v(coded)+0.5)/128) - 2*floor((v(coded)+0.5)/256))
rd7 d7_logic d7 1k
cd7 d7 0 2f
bd6 d6_logic 0 v = {vdd}*(floor((v(coded)+0.5)/64) - 2*floor((v(coded)+0.5)/128))
rd6 d6_logic d6 1k
cd6 d6 0 2f
bd5 d5_logic 0 v = {vdd}*(floor((v(coded)+0.5)/32) - 2*floor((v(coded)+0.5)/64))
rd5 d5_logic d5 1k
cd5 d5 0 2f
bd4 d4_logic 0 v = {vdd}*(floor((v(coded)+0.5)/16) - 2*floor((v(coded)+0.5)/32))
rd4 d4_logic d4 1k
cd4 d4 0 2f
bd3 d3_logic 0 v = {vdd}*(floor((v(coded)+0.5)/8) - 2*floor((v(coded)+0.5)/16))
rd3 d3_logic d3 1k
cd3 d3 0 2f
bd2 d2_logic 0 v = {vdd}*(floor((v(coded)+0.5)/4) - 2*floor((v(coded)+0.5)/8))
rd2 d2_logic d2 1k
cd2 d2 0 2f
bd1 d1_logic 0 v = {vdd}*(floor((v(coded)+0.5)/2) - 2*floor((v(coded)+0.5)/4))
rd1 d1_logic d1 1k
cd1 d1 0 2f
bd0 d0_logic 0 v = {vdd}*(floor((v(coded)+0.5)/1) - 2*floor((v(coded)+0.5)/2))
rd0 d0_logic d0 1k
cd0 d0 0 2f
bt7 t7_logic 0 v = {vdd}*(floor((v(codet)+0.5)/128) - 2*floor((v(codet)+0.5)/256))
rt7 t7_logic t7 1k
ct7 t7 0 2f
bt6 t6_logic 0 v = {vdd}*(floor((v(codet)+0.5)/64) - 2*floor((v(codet)+0.5)/128))
rt6 t6_logic t6 1k
ct6 t6 0 2f
bt5 t5_logic 0 v = {vdd}*(floor((v(codet)+0.5)/32) - 2*floor((v(codet)+0.5)/64))
rt5 t5_logic t5 1k
ct5 t5 0 2f
bt4 t4_logic 0 v = {vdd}*(floor((v(codet)+0.5)/16) - 2*floor((v(codet)+0.5)/32))
rt4 t4_logic t4 1k
ct4 t4 0 2f
bt3 t3_logic 0 v = {vdd}*(floor((v(codet)+0.5)/8) - 2*floor((v(codet)+0.5)/16))
rt3 t3_logic t3 1k
ct3 t3 0 2f
bt2 t2_logic 0 v = {vdd}*(floor((v(codet)+0.5)/4) - 2*floor((v(codet)+0.5)/8))
rt2 t2_logic t2 1k
ct2 t2 0 2f
bt1 t1_logic 0 v = {vdd}*(floor((v(codet)+0.5)/2) - 2*floor((v(codet)+0.5)/4))
rt1 t1_logic t1 1k
ct1 t1 0 2f
bt0 t0_logic 0 v = {vdd}*(floor((v(codet)+0.5)/1) - 2*floor((v(codet)+0.5)/2))
rt0 t0_logic t0 1k
ct0 t0 0 2f

* DAC under test, each output on its 2 pF gate load
xdac vdddac 0 vcm vbp vbn adapt d7 d6 d5 d4 d3 d2 d1 d0 t7 t6 t5 t4 t3 t2 t1 t0 vd vt adapt_dac
cloadd vd 0 2p
cloadt vt 0 2p

* copy for the staircase
* The copy has no load and takes VCM from an ideal follower, so it settles within each 1 us
* code and its charge stays off the bias node. A DC sweep over the codes falls back to gmin
* stepping at every code and takes minutes. From tstair the copy counts from 0 to 255.
.param tstair={tstop} tcode=1u tend={tstair+256*tcode}
bvcmstatic vcmstatic 0 v = v(vcm)
vs0 s0 0 pulse(0 {vdd} {tstair+1*tcode} {tedge} {tedge} {1*tcode-tedge} {2*tcode})
vs1 s1 0 pulse(0 {vdd} {tstair+2*tcode} {tedge} {tedge} {2*tcode-tedge} {4*tcode})
vs2 s2 0 pulse(0 {vdd} {tstair+4*tcode} {tedge} {tedge} {4*tcode-tedge} {8*tcode})
vs3 s3 0 pulse(0 {vdd} {tstair+8*tcode} {tedge} {tedge} {8*tcode-tedge} {16*tcode})
vs4 s4 0 pulse(0 {vdd} {tstair+16*tcode} {tedge} {tedge} {16*tcode-tedge} {32*tcode})
vs5 s5 0 pulse(0 {vdd} {tstair+32*tcode} {tedge} {tedge} {32*tcode-tedge} {64*tcode})
vs6 s6 0 pulse(0 {vdd} {tstair+64*tcode} {tedge} {tedge} {64*tcode-tedge} {128*tcode})
vs7 s7 0 pulse(0 {vdd} {tstair+128*tcode} {tedge} {tedge} {128*tcode-tedge} {256*tcode})
xstatic vdd 0 vcmstatic vbp vbn adapt s7 s6 s5 s4 s3 s2 s1 s0 s7 s6 s5 s4 s3 s2 s1 s0 vds vts adapt_dac

.tran 1n {tend} 0 0.2u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
* The steps are 0.1 mV on 0.76 V, so the default reltol's 76 uV would be most of an LSB.
option reltol=1e-6
save vd vt vcm vds vts vcmstatic adapt coded s7 s6 s5 s4 s3 s2 s1 s0 vdddac#branch
run
let vcm0 = vcm[0]
let offset0 = abs(vd[0] - vcm[0])
if (vcm0 gt 0.3) & (vcm0 lt 1.3) & (offset0 lt 1m)
  wrdata dac.dat v(vd) v(vt) v(vcm) v(adapt) v(coded) vdddac#branch v(vds) v(vts) v(vcmstatic) v(s7) v(s6) v(s5) v(s4) v(s3) v(s2) v(s1) v(s0)
else
  echo "dac: operating point failed, VCM $&vcm0, VD offset $&offset0"
end
.endc
.end
