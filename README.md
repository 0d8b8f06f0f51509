# Weapex

Weapex is a microwatt spike-amplitude front end for one electrode channel of an implantable spike-sorting accelerator, on SKY130 (pfet_01v8, nfet_01v8, res_high_po and cap_mim_m3_1, 1.62 to 1.98 V, 0 to 70 °C). A capacitive-feedback amplifier raises the electrode signal by 40 dB over the 300 Hz to 5 kHz action-potential band. A peak detector and a trough detector of identical form hold the extremes of each spike, and a continuous-time level detector marks it. The accelerator reads PEAK − TROUGH 1 ms after the first LVL edge and then pulses CLR. In test mode a co-simulated SystemVerilog sequencer steps a reference onto a test capacitor at the amplifier input and routes both holds to TOUT, so the chain can check itself.

```
  IN ──10k──┤Cin├──┬── Ct ── test_mux: VSS or VTST
                   │
           lna (folded-cascode OTA, pseudo-resistors, ARST reset, CL)
                   │                         ┌── peak_det ───► PEAK
  INREF ─10k─┤Cin├─┘              AOUT ──────┼── trough_det ─► TROUGH
                                             └── level_det ──► LVL ◄── THR
  IBIAS ─► bias ─► mirror and cascode lines, VCM, VCLP, VCLT, VRP, VRN
  CLK RST_N TEST CLR ─► sequencer ─► ARST CLRD TSTEP SELP SELT READY
                                     PEAK/TROUGH ─► test_mux ─► TOUT
```

The detectors are single-stage current-mode loops: a symmetrical OTA with cascoded output mirrors drives its output current through one common-gate rectifier into a 4 pF hold, so the dominant pole is gm/CH and a spike's extreme is held with no follower offset. The review findings and the runs that cover them are in [doc/design_review.rst](doc/design_review.rst), and the failures met while bringing the circuit up are in [doc/design_notes.md](doc/design_notes.md).

## Results

Every figure below comes from `signoff run signoff/weapex.toml` on 2026-12-23, on the schematic (no block is drawn or extracted yet), worst over the corners tt, ss_cold and ff_hot unless a corner is named. The per-row table that run writes is build/signoff/weapex/spec/table.md.

| row | limit | figure | where |
|---|---|---|---|
| spike error, chain bench | ≤ 8 % | 0.61 % | ff_hot |
| spike train, train bench | ≤ 8 % | 0.31 % | tt |
| self-test, selftest bench | ±20 % | +1.57 % | ff_hot (−1.05 % at ss_cold) |
| power, power bench | ≤ 11 uW | 6.21 uW | tt |
| power, stretch | ≤ 6 uW | 6.21 uW, missed | tt |
| detector mismatch, detectors bench | ≤ 20 % | 17.4 % | tt, mean + 3 sigma of 30 samples |
| peak and trough loop phase margin, detector_loop | ≥ 45 deg | 52.9 deg | ff_hot |
| gain at 1 kHz, lna_ac | 40 ± 1.5 dB | 39.76 to 39.84 dB | |
| low corner, lna_ac | ≤ 300 Hz | 1.8 Hz | ff_hot |
| high corner, lna_ac | 5 to 12 kHz | 6.2 to 7.8 kHz | |
| input-referred noise, lna_noise | ≤ 8 uV rms | 6.11 uV rms | ff_hot |
| headroom, lna_op | ≥ 50 mV | 135 mV | ss_cold |
| amplifier phase margin, lna_loop | ≥ 60 deg | 84 deg | ff_hot |
| detector OTA gain, detectors | ≥ 66 dB | 70.9 dB | ss_cold |
| hold droop over 1 ms, detectors | ≤ 0.25 mV | 0.19 mV | ff_hot |
| recovery from a 5 mV step, recovery | ≤ 200 us | 28 us | ss_cold |
| common-mode rejection, lna_ac | ≥ 60 dB | 82.6 dB | ss_cold |
| gain at 20 Hz (field potentials), lna_ac | ≤ 20 dB | 39.9 dB, open | ff_hot |

The Verilog-A model, the sequencer's own testbench and flow, the drawn amplifier core and the planted faults are not built yet. Those rows, and the open field-potential row, are listed with their reasons in `signoff/pending`, which CI prints.

![chain at tt](doc/plots/chain_tt.png)

![train at tt](doc/plots/train_tt.png)

![amplifier gain at tt](doc/plots/lna_gain_tt.png)

The plots are drawn by `make plots` (doc/plots/make_plots.py) from the chain, train and lna_ac runs at tt on the schematic.

## Using it

Two commands cover daily work. The first runs the whole-chain bench at typical, the second runs the measurement tests:

```
make chain
make test
```

`make bench BENCH=train CORNER=ss_cold` runs any other bench at one corner, and `make signoff` runs the whole sign-off. `make crossings` runs the shortest bench of each block at the five crossings outside CI, and [doc/crossings.md](doc/crossings.md) holds its figures. CI runs `bash .ci/run`, which installs numpy, scipy and pytest, builds the sequencer from source with `make`, runs `make test` and `signoff run signoff/weapex.toml`, prints `signoff/pending` and fails on SIGNOFF FAIL.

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
| TEST, RST_N, CLK | in | test request, reset (active low), 100 kHz sequencer clock |
| VTST | in | 50 mV test reference |
| AOUT | out | amplifier output |
| PEAK, TROUGH | out | held extremes, each loaded by the accelerator's 100 fF sampler |
| LVL | out | high while AOUT is above THR |
| TOUT, READY | out | test-out bus (100 fF on die) and test result ready |
| VCM | out | common-mode reference for the accelerator's threshold DAC, no DC load |
