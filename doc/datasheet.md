# Weapex datasheet

Weapex is a microwatt spike-amplitude front end for one electrode channel of an implantable spike-sorting accelerator, on SKY130 (pfet_01v8, nfet_01v8, res_high_po and cap_mim_m3_1). It amplifies the electrode signal by 40 dB over the 300 Hz to 5 kHz action-potential band, holds each spike's peak and trough, and marks the spike with a level detector. The accelerator reads PEAK − TROUGH 1 ms after the first LVL edge and then pulses CLR. A test path, run by a small SystemVerilog sequencer, steps a 50 mV reference onto a test capacitor at the amplifier input and routes both holds to TOUT, so the chain can check itself.

```
  IN ──10k──┤Cin├──┐
                   │
           lna (folded-cascode OTA, odd-symmetric pseudo-resistor pairs, ARST reset, CL)
                   │                         ┌── peak_det ───► PEAK
  INREF ─10k─┤Cin├─┴── Ct ── test_mux: VSS or VTST
                                  AOUT ──────┼── trough_det ─► TROUGH
                                             └── level_det ──► LVL ◄── THR (ADAPT low)
                                                   ▲  │ABOVE         ◄── V_T (ADAPT high)
                                               V_D │  ▼
                          adapt_dac ◄── codes ── logic: median and anchor trackers, T
  IBIAS ─► bias ─► mirror and cascode lines, VCM, VCLP, VCLT, VRP, VRN, IPR, IPRP, VIS
  CLK RST_N TEST CLR ADAPT ─► logic ─► ARST CLRD TSTEP SELP SELT READY
                                     PEAK/TROUGH ─► test_mux ─► TOUT
```
## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| IN, INREF | in | electrode and reference electrode; AOUT − VCM = −100 (IN − INREF) in band |
| IBIAS | in | 100 nA sunk from VDD |
| THR | in | level-detector threshold with ADAPT low, set against VCM |
| ADAPT | in | adaptive threshold while high, synchronised to CLK |
| CLR | in | clears both holds while high, in IDLE only |
| TEST | in | test request, synchronised to CLK |
| CLK | in | 100 kHz clock of the sequencer and the threshold trackers |
| RST_N | in | reset, active low; at power-up held low for at least 100 us after VDD is in range |
| VTST | in | 50 mV test reference |
| AOUT | out | amplifier output |
| PEAK, TROUGH | out | held extremes, each loaded by the accelerator's 100 fF sampler |
| LVL | out | high while AOUT is above THR, or above V_T with ADAPT high |
| TOUT | out | test-out bus (100 fF on die) |
| READY | out | test result ready |

## Operation

The amplifier is a folded-cascode OTA with capacitive feedback (Cin = 206 units, Cf = 2 units of 100 fF MIM). Its low corner is set by bias. Each pseudo-resistor is a pair of nMOS units in anti-series, their sources joined on a middle node, in a p-well of its own tied to that node. Two strings of replica units in the same well, their sources on the middle node, carry 16 pA that bias divides down from IBIAS by unit counts only and hold the units' gate one replica Vgs above the middle node. Gate and body then ride on the middle node, and the pair conducts I = I0 tanh(V/2UT) either way, with V across it and I0 about 17.6 pA, so its small-signal conductance is I0/2UT and f_L = I0/(4π UT Cf). The replica current leaves the middle node through a sink matched to bias's VIS line, a 50 fF pMOS gate keeps the middle node from carrying the units' own capacitance across Cf, and a 5 nA follower drives the deep n-well under each p-well at its middle node's level. ARST resets both OTA inputs.

Each detector is a single-stage current-mode loop. A symmetrical OTA drives one common-gate rectifier into an 8 pF hold, so PEAK follows AOUT up and holds its maximum, and TROUGH follows it down and holds its minimum. A 750 k resistor in series with each hold puts a zero under the loop's crossover. CLRD clears PEAK just below VCM (VCLP) and TROUGH just above it (VCLT), so each loop can correct its cleared hold from the right side. The level detector is a continuous-time comparator. On a 20 mV/ms ramp LVL rises about 2.2 mV above THR and falls about 2.3 mV below it (lvl_trip at tt, schematic). With ADAPT low its AOUT device meets a twin of its own size on THR, so LVL's trip follows THR at every process corner, supply and temperature.

In normal use THR is set a few millivolts above VCM. A spike first pulls IN down, AOUT rises through THR and LVL goes high. The accelerator samples PEAK − TROUGH 1 ms after that edge and then holds CLR high for at least 20 us.

## Test sequence

TEST passes a two-flop synchroniser, and RST_N resets the sequencer asynchronously and is released through its own synchroniser. RST_N also drives ARST and CLRD directly, so the amplifier and the holds are reset before the first clock edge, and a reset loads EXIT. CLR reaches CLRD only in IDLE.

| state | CLK cycles | ARST | CLRD | TSTEP | SELP | SELT | READY |
|---|---|---|---|---|---|---|---|
| IDLE (TEST low) | | 0 | CLR | 0 | 0 | 0 | 0 |
| CLEAR | 4 | 1 for the first 2 | 1 | 0 | 1 | 0 | 0 |
| SETTLE | 10 | 0 | 0 | 0 | 1 | 0 | 0 |
| STEP | 10 | 0 | 0 | 1 | 1 | 0 | 0 |
| READ_PEAK | 10 | 0 | 0 | 1 | 1 | 0 | 0 |
| GAP | 1 | 0 | 0 | 1 | 0 | 0 | 0 |
| READ_TROUGH | 10 | 0 | 0 | 1 | 0 | 1 | 0 |
| DONE (until TEST falls) | | 0 | 0 | 1 | 0 | 1 | 1 |
| EXIT | 4 | 1 for the first 2 | 1 | 0 | 0 | 0 | 0 |

Every way back to IDLE passes through EXIT, including TEST falling early and RST_N. TSTEP falls in the first cycle of EXIT while ARST holds AOUT at VCM, so the 50 mV return never reaches AOUT.

The step raises AOUT by k (Ct/Cf) VTST, where k is the peak of the step through the band-pass. With the pairs' own tanh law at the nominal corner (f_L = 251.98 Hz and f_H = 8737.1 Hz, lna_ac at tt on the schematic), `python3 -m weapex.selftest_value --f-low 251.98 --f-high 8737.1` gives k = 0.931, so the design value of PEAK − TROUGH read at TOUT is 46.57 mV. The reading must lie within ±20 % of it. TOUT is read at the end of READ_PEAK and at the end of READ_TROUGH.

## Electrical characteristics

VDD 1.62 to 1.98 V, 0 to 70 °C. The corners are tt (1.8 V, 27 °C), ss_cold (ss, 1.62 V, 0 °C, high R and C) and ff_hot (ff, 1.98 V, 70 °C, low R and C). Minimum and maximum are over these three corners, and typical is tt. Every transistor figure comes from `signoff run signoff/weapex.toml` with the amplifier core lna extracted from its layout (capacitance only) and the other blocks simulated from their schematics ("extracted lna" below). The sign-off labels these rows "on the schematic", because most blocks are schematic.

| parameter | conditions | min | typ | max | unit | run | source |
|---|---|---|---|---|---|---|---|
| Midband gain | 1 kHz | 39.72 | 39.80 | 39.84 | dB | lna_ac | extracted lna |
| Low −3 dB corner | | 226.6 | 235.0 | 239.0 | Hz | lna_ac | extracted lna |
| Low corner under mismatch | tt, mean ± 3 sigma of 30 samples | 215.4 | | 252.2 | Hz | lna_ac | extracted lna |
| High −3 dB corner | | 7.08 | 8.00 | 8.57 | kHz | lna_ac | extracted lna |
| Gain at 20 Hz | | 17.88 | 18.07 | 18.39 | dB | lna_ac | extracted lna |
| Common-mode rejection | 1 kHz | 70.6 | 71.1 | 71.4 | dB | lna_ac | extracted lna |
| Input-referred noise | 300 Hz to 5 kHz, .noise | 5.71 | 6.01 | 6.61 | uV rms | lna_noise | extracted lna |
| Amplifier loop phase margin | | 88.2 | 88.5 | 88.7 | deg | lna_loop | extracted lna |
| Amplifier saturation margin | least over 4 UT of input pair, tail, cascodes, folding sinks and top mirror | 89.9 | 89.9 | 92.7 | mV | lna_op | extracted lna |
| Pseudo-resistor pair's capacitance across Cf | at its operating point, share of Cf | 1.55 | 1.86 | 2.27 | % | lna_op | extracted lna |
| VCM | | 0.494 | 0.755 | 1.050 | V | chain | extracted lna |
| Supply power | test off, CLK running, IBIAS included | | 5.84 | | uW | power | extracted lna |
| Logic standard-cell power (sequencer and trackers) | 100 kHz, activity 0.1 | | 1.43 | | uW | flow | routed netlist, tt Liberty |
| Spike peak-to-trough error | 500 uVpp, 1 ms spike | 0.82 | 0.82 | 1.04 | % | chain | extracted lna |
| Spike error under mismatch | tt, mean + 3 sigma of 30 samples | | | 11.3 | % | chain | extracted lna |
| Spike train error | 500 and 300 uVpp spikes, 5 ms apart | | 1.01 | | % | train | extracted lna |
| Spike error on a field potential | 300 uVpp spike on a 500 uVpp, 20 Hz wave | 1.01 | 1.01 | 1.36 | % | field | extracted lna |
| LVL rising trip above THR | THR = VCM + 5 mV, AOUT at 20 mV/ms, each corner at 0, 27 and 70 °C and 1.62, 1.8 and 1.98 V | 1.93 | 2.19 | 2.45 | mV | lvl_trip | schematic |
| LVL falling trip below THR | as above | 2.20 | 2.35 | 2.52 | mV | lvl_trip | schematic |
| LVL rising trip under mismatch | tt, 27 °C, σ of 30 samples | | 1.07 | | mV | lvl_trip | schematic |
| Detector error under mismatch | 50 mVpp pulse, mean + 3 sigma of 30 samples | | | 8.8 | % | detectors | schematic |
| Detector loop phase margin | worse loop, worst of 100 pA to 100 nA tracking | 56.5 | 61.6 | 61.6 | deg | detector_loop | schematic |
| Detector loop phase margin at low current | worse loop, worst of 10 and 30 pA tracking | 30.9 | 38.4 | 45.9 | deg | detector_loop | schematic |
| Detector OTA gain at its conducting level | | 67.4 | 68.3 | 69.1 | dB | detectors | schematic |
| Hold droop | 1 ms after a 50 mVpp pulse | 0.004 | 0.004 | 0.098 | mV | detectors | schematic |
| Clear margin | 20 us CLRD, worst of holds at ±0.15 V and of one hold alone at ±0.15 and ±0.2 V | 37.0 | 41.0 | 45.8 | mV | detectors | schematic |
| Self-test reading at TOUT | design value 46.57 mV | 41.48 | 42.64 | 42.78 | mV | selftest | extracted lna |
| Self-test error | against 46.57 mV | −10.9 | −8.4 | −8.1 | % | selftest | extracted lna |
| Holds after a self-test or an abort | 200 us after EXIT | 0.21 | 0.25 | 0.61 | mV | selftest, selftest_abort | extracted lna |
| Recovery from a 5 mV electrode step | ss_cold | | | 145 | us | recovery | extracted lna |
| Tail after a 2 mVpp spike | AOUT − VCM 0.5 ms after it ends | 7.80 | 8.59 | 9.04 | mV | overload | extracted lna |
| VPR settling from power-up | RST_N low 100 us after the supply ramp | 12.7 | 12.7 | 16.0 | ms | startup | extracted lna |
| Model against transistors | test pulse PEAK − TROUGH | 1.26 | 1.33 | 3.95 | % | model | model and extracted lna |
| Model against transistors on spikes | worst of 500, 300 and 150 uVpp, read 1.4 ms after each starts | 1.13 | 3.53 | 4.91 | % | model | model and extracted lna |
| Record class error | 10 s, 150 and 300 uVpp classes, 8 uV rms noise | | 0.81 | | % | record | model |

Noise is a .noise estimate of the continuous-time amplifier. ngspice has no periodic noise analysis, so the noise of the clocked test path is not included.

**Large spikes.** Each pseudo-resistor pair conducts I0 tanh(V/2UT) with V the swing across it, so it is linear while AOUT moves less than about 2 UT (50 mV at 27 °C) from the OTA input, and beyond that it returns the charge more slowly than a linear high-pass, the same way on both sides. A 2 mVpp, 1 ms biphasic spike, four times the specification's 500 uVpp, leaves AOUT 7.86 to 9.17 mV off VCM 0.5 ms after it ends at the three corners (overload bench, extracted lna), against 8.3 mV for a linear 240 Hz high-pass. At tt the tail reads 2.53, 5.01, 8.63, 19.2, 47.3 and 55.0 mV for 0.5, 1, 2, 4, 8 and 16 mVpp (`signoff sim signoff/weapex.toml overload --corner tt --at amp=...`, extracted lna; each figure holds AOUT's own settling from the power-up reset, −0.50 mV when the spike starts). Up to 4 mVpp that is 1.04 to 1.22 times the linear high-pass's 4.15 mV per mVpp, with AOUT swinging ±0.38 V: that is the linear input range. At 8 mVpp the tail is 1.43 times the linear one, and at 16 mVpp AOUT clips 0.61 V under VCM. A clear within 0.5 ms of a spike above the linear range can leave PEAK above the crest of a small spike that follows, so the accelerator should let such a tail decay, about 1 ms per factor of e, before it trusts the next reading.

## Typical curves

![gain against frequency](plots/lna_gain.png)

Gain from IN to AOUT at the three corners (`make plots`, lna_ac runs, extracted lna).

![input-referred noise](plots/lna_noise.png)

Input-referred noise density at the three corners, with the 300 Hz to 5 kHz band shaded (lna_noise runs, extracted lna).

![chain at tt](plots/chain.png)

The chain at tt: a 500 uVpp spike at AOUT, with PEAK and TROUGH holding its extremes until the read (chain run, extracted lna).

![self-test at tt](plots/selftest.png)

The self-test at tt: TOUT follows PEAK through READ_PEAK and TROUGH through READ_TROUGH, and the dashed line marks the design step above the trough reading (selftest run, extracted lna).

![large spikes](plots/overload.png)

AOUT after 1, 4 and 16 mVpp biphasic spikes at tt, scaled by the spike's size, with the 0.5 ms read marked, and the tail against the spike's size from 0.5 to 16 mVpp next to a linear 240 Hz high-pass (overload runs, extracted lna).

![model against transistors](plots/model.png)

The test pulse on the transistors and on the model fitted at tt, from the model bench's own run.

![layout of lna](plots/lna_layout.png)

The drawn amplifier core, 0.151 mm² (lna.area_um2, `signoff run signoff/weapex_lna.toml`): the MIM array of Cin, Cf, Ct and CL above and the device rows below it (`make layout-plot`, from the GDS that layout/lna.tcl writes).

All plots are drawn by doc/plots/make_plots.py from the runs that `make plots` leaves under build/plots, except the layout, which layout/plot.py draws.

## Adaptive threshold

With ADAPT high, LVL compares AOUT with an internal threshold V_T that follows the channel's own background, and THR is not used. Two quantile trackers in the logic run on CLK. The median tracker M steps up by one fractional LSB when AOUT was above its code and down by one when below, so it settles on AOUT's median. The anchor tracker A steps up by one and down by five, so it settles where AOUT is below it one sixth of the time, about 0.97 rms below the median for Gaussian noise. Each is an accumulator of 8 integer and 9 fractional bits, so its code moves one LSB after many decisions. The threshold code is T = M + 4·(M − A) + (M − A)/2 − 9, with M − A taken as 0 when negative. LVL rises about 1 mV (10 codes) above V_T, and taking 9 codes off puts the threshold at about 4.4 rms above the median, in the middle of the 3 to 6.5 rms window. The comparators' mismatch spreads it over about that whole window at ±3σ (below).

A DAC (adapt_dac) turns the codes into voltages with a 0.1 mV LSB about VCM (code 128), from −12.8 to +12.7 mV. It is a 16-unit coarse string hung from a follower of VCM, and each output hangs its own 16-unit fine string across one coarse segment. V_D shows M and A on alternate cycles. The level detector's clocked comparator shares its AOUT device with the continuous one, resets while CLK is high, integrates while CLK is low and decides at the rising edge, and the logic takes each decision one edge later, so V_D settles for a whole cycle. The clocked comparator's own offset cancels in M − A, and what is left between the two comparisons (the residual) adds once to V_T.

At reset and at every rising edge of the synchronised ADAPT, M starts at code 128 and A at 103, so V_T starts about 10 mV above the DAC's centre (code 231) and LVL stays quiet while A settles down to the noise. While ADAPT is low the trackers hold, the DAC is off (its string held on VCM), the comparator's clock is gated off in the logic and the selectors are static. When CLK stops the codes freeze (the logic testbench stops CLK for 50 ms while tracking and finds every code unchanged).

The figures come from `signoff run signoff/weapex.toml` of 2026-12-24: the adaptive bench's records on the model fitted at tt, and the transistor benches named.

| figure | value | run |
|---|---|---|
| LVL's rising threshold above AOUT's median, 8 uV rms | 4.44 rms | adaptive, model at tt |
| the same with the comparators' residual at its mean − 3σ and + 3σ | 2.50 and 6.52 rms, outside 3 to 6.5 (pending) | adaptive, model at tt |
| the same at 4 and 16 uV rms | 4.67 and 4.31 rms (5.2 % from 8 uV) | adaptive, model at tt |
| LVL edges in 10 s of 8 uV rms noise, no spikes | 6 | adaptive, model at tt |
| LVL edges in the first second after ADAPT rises | 0 | adaptive, model at tt |
| V_T within half an rms of its level after ADAPT rises | 489 ms | adaptive, model at tt |
| 150 and 300 uVpp spikes marked in 10 s (about 1,000 spikes) | 100 and 100 % | adaptive, model at tt |
| residual, LVL's rising trip less the clocked trip on one code | mean 0.26 mV, σ 0.46 mV (30 samples; σ 0.41 mV over 80 samples of the trip deck) | adaptive, transistors at tt |
| DAC step and worst deviation from its line | 0.092 to 0.107 mV, at most 0.75 LSB | dac, three corners |
| V_D's error when the comparator decides, 8-code step | 1.7 to 8.6 % of the step | dac, three corners |
| spike error with ADAPT high, 500 uVpp | 2.4 to 3.1 %, one LVL edge each | chain_adapt, three corners |

The threshold follows the background. The plot below is the model at tt, its input noise stepping from 4 to 16 to 8 uV rms every 3 s, with LVL's rising threshold against a median plus 4.4 rms taken over each 100 ms of AOUT.

![adaptive threshold following the noise](plots/adaptive.png)

Spikes push A down by their own time below it. With 150 and 300 uVpp spikes at 99 Hz the threshold sits at 5.24 rms of the quiet background against 4.44 rms without spikes. In the adaptive mode the level detector draws 57 nA more and the DAC 288 nA at 1.8 V (comparator_load and dac benches at tt), and the logic's standard cells draw 1.43 uW at tt (flow), against none of the analog part in the fixed mode.

## Behavioural model

model/weapex.va is a continuous-time Verilog-A model of the channel, compiled by OpenVAF. The amplifier has Cin, Cf, Ct and its twin, a gm with a tanh current limit, finite gain, a load and an output range. Each pseudo-resistor pair follows I = I0 tanh(V/2UT), with V across it, and carries no charge term of its own. Each hold is a smooth rectifier into CH with an offset, a tracking transconductance, a droop current and a clear to its clear level. The level detector is a state variable with threshold, offset and hysteresis. In the adaptive mode the model compares AOUT with V_T, and its two trackers integrate their decisions at 50,000 a second each, one fractional LSB a step, so the 0.1 mV codes themselves are left out. The clocked comparator's offset, LVL's offset, the DAC's step and centre and V_D's unsettled share at the decision are fitted from transistor runs at the corner (the adaptive bench: benches/model/comparator_trip.sp and the dac bench's deck).

The model bench (`signoff sim signoff/weapex.toml model`) fits the parameters at each corner from the blocks' own runs: the amplifier from a 20 uV step on IN and a 2 mV step on CTB, each taken both ways in one run (the least-squares fit of the linear model on the half-difference of the two directions, with Cf held at its two MIM units), the slew limit and output range from a 10 mV input step, and the holds and the level detector from a run of steps, holds, a clear and a slow triangle. It also fits each direction's own Cf with the rest held and prints it (cf_rising_ff, cf_falling_ff): 199.7 to 200.3 fF at the three corners, so the pairs' charge does not depend on the direction and the model carries one Cf. It then runs the 50 mV test pulse and three spikes (500, 300 and 150 uVpp, each read 1.4 ms after it starts), sizes that no fitting step uses, on the transistors and on the model. At tt the fit gives Cin = 19.24 pF, Ct = 188 fF, I0 = 15.6 pA, gm = 7.9 uS and a hysteresis of 4.5 mV on the 20 mV/ms triangle (model bench, full run). The agreement is narrowest at ff_hot (4.91 % on the 150 uVpp spike): there the model's test pulse reads 3.9 % under the transistors', and the holds' fitted offsets take 0.36 mV off its reading. The record bench runs 10 s of 993 spikes through the model and sorts them at the midpoint of the two class means (12.96 and 25.88 mV at tt).

## Logic implementation

rtl/weapex_logic.sv holds the test sequencer (rtl/sequencer.sv) and the adaptive threshold (rtl/adaptive_threshold.sv). It is placed and routed by the stock OpenROAD flow on sky130hd (`make flow`) in a 110 × 110 um die with a 100 × 100 um core. It routes with no router, antenna or DRC violation. With a 5 % derate on cell and net delays and the flow's extracted parasitics, the worst slack is 0.32 ns at ss_100C_1v60 and 0.12 ns at ff_n40C_1v95. At 100 kHz and the typical corner its standard cells draw 1.43 uW with every input toggling once in ten clock cycles, which is not in the supply power above, because the co-simulated RTL draws no current. The self-checking testbenches (`make logic`) check the test sequence against a reference model (38 scenarios) and both trackers and T against an integer model of their own, cycle by cycle, through presets, ADAPT toggling, CLK stopping, both rails and a Gaussian run in which M and A settle within one and a half codes of the median and the one-sixth quantile. None fails, and the reset test finds no unknown output from the first RST_N assertion on.
