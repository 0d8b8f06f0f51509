# Weapex

Weapex is a microwatt spike-amplitude front end for one electrode channel of an implantable spike-sorting accelerator, on SKY130 (pfet_01v8, nfet_01v8, res_high_po and cap_mim_m3_1, 1.62 to 1.98 V, 0 to 70 °C). A capacitive-feedback amplifier raises the electrode signal by 40 dB over the 300 Hz to 5 kHz action-potential band. A peak detector and a trough detector of identical form hold the extremes of each spike, and a continuous-time level detector marks it. The accelerator reads PEAK − TROUGH 1 ms after the first LVL edge and then pulses CLR. In test mode a co-simulated SystemVerilog sequencer steps a reference onto a test capacitor at the amplifier input and routes both holds to TOUT, so the chain can check itself.

```
  IN ──10k──┤Cin├──┐
                   │
           lna (folded-cascode OTA, bias-set pseudo-resistors, ARST reset, CL)
                   │                         ┌── peak_det ───► PEAK
  INREF ─10k─┤Cin├─┴── Ct ── test_mux: VSS or VTST
                                  AOUT ──────┼── trough_det ─► TROUGH
                                             └── level_det ──► LVL ◄── THR
  IBIAS ─► bias ─► mirror and cascode lines, VCM, VCLP, VCLT, VRP, VRN, I_PR
  CLK RST_N TEST CLR ─► sequencer ─► ARST CLRD TSTEP SELP SELT READY
                                     PEAK/TROUGH ─► test_mux ─► TOUT
```

The detectors are single-stage current-mode loops: a symmetrical OTA with cascoded output mirrors drives its output current through one common-gate rectifier into a 4 pF hold, so the dominant pole is gm/CH and a spike's extreme is held with no follower offset. The review findings and the runs that cover them are in [doc/design_review.rst](doc/design_review.rst), and the failures met while bringing the circuit up are in [doc/design_notes.md](doc/design_notes.md).

## Results

Every figure below comes from `signoff run signoff/weapex.toml` in the clean-clone CI run of 2026-12-23 (`bash .ci/run`). The amplifier core (lna) is drawn, and every bench that holds lna simulates its extraction (capacitance only). The other blocks are simulated from their schematics, so signoff labels each row "on the schematic". Figures are worst over the corners tt, ss_cold and ff_hot unless a corner is named, and the per-row table that run writes is build/signoff/weapex/spec/table.md. The drawn core has its own configuration, `signoff run signoff/weapex_lna.toml`, which passes DRC, LVS and its gain row (40.4 to 40.6 dB, extracted).

| row | limit | figure | where |
|---|---|---|---|
| spike error, chain bench | ≤ 8 % | 1.03 % | ff_hot |
| spike train, train bench | ≤ 8 % | 1.02 % | tt |
| self-test, selftest bench | ±20 % | +1.2 to +2.9 % | against 47.0 mV |
| power, power bench | ≤ 11 uW | 6.08 uW | tt |
| power, stretch | ≤ 6 uW | 6.08 uW, missed | tt |
| detector mismatch, detectors bench | ≤ 20 % | 8.2 % | tt, mean + 3 sigma of 30 samples |
| detector loop phase margin, detector_loop | ≥ 45 deg | 56.4 deg | ff_hot, worst of 100 pA to 100 nA |
| gain at 1 kHz, lna_ac | 40 ± 1.5 dB | 40.36 to 40.64 dB | |
| low corner, lna_ac | ≤ 300 Hz | 231 to 256 Hz | |
| high corner, lna_ac | 5 to 12 kHz | 7.1 to 8.2 kHz | |
| input-referred noise, lna_noise | ≤ 8 uV rms | 6.40 uV rms | ff_hot |
| headroom, lna_op | ≥ 50 mV | 135 mV | ss_cold |
| amplifier phase margin, lna_loop | ≥ 60 deg | 86.9 deg | ff_hot |
| gain at 20 Hz (field potentials), lna_ac | ≤ 20 dB | 18.9 dB | ss_cold |
| low corner floor, lna_ac | ≥ 200 Hz | 231 Hz | ss_cold |
| low corner under mismatch, lna_ac | 200 to 300 Hz | 209.7 to 282.7 Hz | tt, mean ± 3 sigma of 30 samples |
| field potential, field bench | no LVL edge, ≤ 8 % | none, 1.34 % | ff_hot |
| whole chain under mismatch, chain bench | ≤ 20 % | 10.7 % | tt, mean + 3 sigma of 30 samples |
| detector OTA gain at its conducting level, detectors | ≥ 66 dB | 67.6 dB | ss_cold |
| hold droop over 1 ms, detectors | ≤ 0.25 mV | 0.10 mV | ff_hot |
| hold overshoot, detector_loop | ≤ 0.1 mV | 0.034 mV | ss_cold |
| clear margin from ±0.15 V holds, detectors | ≥ 10 mV | 29.7 mV | ff_hot |
| holds after a self-test and after an abort | ≤ 5 mV | 0.11 and 0.11 mV | ff_hot |
| pA-node leakage, lna_op | ≤ 5 % of I_PR | 4.89 % | ff_hot |
| VPR source margin, lna_op | ≥ 400 mV | 572 mV | ff_hot |
| common-mode rejection, lna_ac | ≥ 60 dB | 73.9 dB | ff_hot |
| recovery from a 5 mV step, recovery | ≤ 200 us | 146 us | ss_cold |
| VPR settling from power-up, startup | ≤ 20 ms | 12.9 ms | ss_cold, RST_N low 100 us after the supply ramp |
| AOUT off its rails after power-up, startup | ≤ 5 mV | 0.006 mV | ff_hot, 60 ms after the supply ramp |

Every row built so far is met at every corner except the stretch power row, which is a design target and gates nothing. The crossings outside the locked corners are in [doc/crossings.md](doc/crossings.md), made by `make crossings` with lna extracted, and four of their figures miss (the low corner reaches 311 Hz with cold, low-cap passives and falls to 189 Hz with hot, high-cap ones). The Verilog-A model, the sequencer's own testbench and flow, and two of the planted faults are not built yet. Those rows and the crossing misses are listed with their reasons in `signoff/pending`, which CI prints.

The low corner is placed by bias. Each pseudo-resistor is an nMOS unit in weak inversion whose gate sits one replica Vgs above VCM, so it conducts G = I_PR/UT and f_L = I_PR/(2π UT Cf). Four replica units take about 16 pA that bias divides down from IBIAS by unit counts only. The self-test's design value is k (Ct/Cf) VTST = 47.0 mV, where k = 0.940 comes from `python3 -m weapex.selftest_value --f-low 254.6 --f-high 6679`, which integrates the step through the band-pass with the pseudo-resistor's own law, I = I_F (1 - exp(-(V_AOUT - V_X)/UT)), at the tt corners of the schematic lna_ac run.

![chain at tt](doc/plots/chain_tt.png)

![train at tt](doc/plots/train_tt.png)

![amplifier gain at tt](doc/plots/lna_gain_tt.png)

![drawn amplifier core](doc/plots/lna_layout.png)

The first three plots are drawn by `make plots` (doc/plots/make_plots.py) from the chain, train and lna_ac runs at tt of the first circuit, on the schematic, and have not been redrawn since the low-corner change. The layout plot is drawn by `make layout-plot` (layout/plot.py) from the GDS that layout/lna.tcl writes.

## Using it

Two commands cover daily work. The first runs the whole-chain bench at typical, the second runs the measurement tests:

```
make chain
make test
```

`make bench BENCH=train CORNER=ss_cold` runs any other bench at one corner, and `make signoff` runs the whole sign-off. `make crossings` runs the shortest bench of each block at the five crossings outside CI, and [doc/crossings.md](doc/crossings.md) holds its figures. CI runs `bash .ci/run`, which installs numpy, scipy and pytest, builds the sequencer and the drawn core's GDS from source with `make`, runs `make test` and `signoff run` on every configuration in signoff/, prints `signoff/pending` and fails on SIGNOFF FAIL.

The project needs `signoff` (installed at /usr/local/bin), ngspice 45 with d_cosim, Icarus Verilog and the SKY130 PDK under $PDK_ROOT. The verdict is the last line of `signoff run`, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list.

| folder | contents |
|---|---|
| spice/ | one block a file (lna, peak_det, trough_det, level_det, bias, test_mux) and the top level weapex.spice |
| rtl/ | the test sequencer |
| benches/ | ngspice decks, one for each bench, and the whole-channel harness channel.inc |
| weapex/ | the peak-to-trough measurement that the chain and train benches run after each simulation |
| tests/ | its pytest tests, with their inputs in tests/cases/ |
| signoff/ | the configuration, the locked limits copy and the pending list |
| crossings/ | the crossings configuration, kept out of CI, and the script that judges its figures |
| doc/ | design review, design notes and plots |

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| IN, INREF | in | electrode and reference electrode; AOUT − VCM = −100 (IN − INREF) |
| IBIAS | in | 100 nA sunk from VDD |
| THR | in | level-detector threshold, set against VCM |
| CLR | in | clears both holds while high, in IDLE only |
| TEST, CLK | in | test request, 100 kHz sequencer clock |
| RST_N | in | reset, active low; at power-up held low for at least 100 us after VDD is in range, which also charges the pseudo-resistor gate line |
| VTST | in | 50 mV test reference |
| AOUT | out | amplifier output |
| PEAK, TROUGH | out | held extremes, each loaded by the accelerator's 100 fF sampler |
| LVL | out | high while AOUT is above THR |
| TOUT, READY | out | test-out bus (100 fF on die) and test result ready |
| VCM | out | common-mode reference for the accelerator's threshold DAC, no DC load |
