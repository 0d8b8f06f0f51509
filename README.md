# Weapex

Weapex is a microwatt spike-amplitude front end for one electrode channel of an implantable spike-sorting accelerator, on SKY130 (pfet_01v8, nfet_01v8, res_high_po and cap_mim_m3_1, 1.62 to 1.98 V, 0 to 70 °C). A capacitive-feedback amplifier raises the electrode signal by 40 dB over the 300 Hz to 5 kHz action-potential band. A peak detector and a trough detector of identical form hold the extremes of each spike, and a continuous-time level detector marks it. The accelerator reads PEAK − TROUGH 1 ms after the first LVL edge and then pulses CLR. In test mode a co-simulated SystemVerilog sequencer steps a reference onto a test capacitor at the amplifier input and routes both holds to TOUT, so the chain can check itself. With ADAPT high the level detector compares AOUT with a threshold that follows the channel's own background instead of THR: two quantile trackers in the logic find AOUT's median and a lower quantile through a clocked comparator, and a DAC sets the threshold about 4.4 rms above the median.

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
The detectors are single-stage current-mode loops: a symmetrical OTA with cascoded output mirrors drives its output current through one common-gate rectifier into an 8 pF hold, so the dominant pole is gm/CH and a spike's extreme is held with no follower offset. The review findings and the runs that cover them are in [doc/design_review.rst](doc/design_review.rst), and the failures met while bringing the circuit up are in [doc/design_notes.md](doc/design_notes.md).

## Results

The figures below come from `signoff run signoff/weapex.toml` on 2026-12-24. The amplifier core (lna) is drawn, and every bench that holds lna simulates its extraction (capacitance only). The other blocks are simulated from their schematics, so signoff labels each transistor row "on the schematic". The model rows compare the Verilog-A model with those transistors, the logic rows come from Icarus on the RTL, and the flow rows from the routed logic (sequencer and trackers). Figures are worst over the corners tt, ss_cold and ff_hot unless a corner is named, and the per-row table that the run writes is build/signoff/weapex/spec/table.md. The drawn core has its own configuration, `signoff run signoff/weapex_lna.toml`, which passes DRC, LVS and its gain row.

| row | limit | figure | where |
|---|---|---|---|
| spike_error, chain | ≤ 8 % | 1.04 % | ff_hot |
| spike_train, train | ≤ 8 % | 1.01 % | tt |
| selftest, selftest | ±20 % | −10.9 to −8.1 % | against 46.57 mV |
| power, power | ≤ 11 uW | 5.84 uW on the analog transistors, and 1.43 uW of logic cells (sequencer and trackers) from the flow | tt |
| power_stretch (stretch) | ≤ 6 uW | 5.84 uW for the analog transistors alone. With the logic cells it is 7.27 uW, so the row is missed for the whole channel | tt |
| detector_mismatch, detectors | ≤ 20 % | 8.80 % | tt, mean + 3 sigma of 30 samples |
| peak_stability, detector_loop | ≥ 45 deg | 57.4 deg | ff_hot, worst of 100 pA to 100 nA |
| trough_stability, detector_loop | ≥ 45 deg | 56.5 deg | ff_hot, worst of 100 pA to 100 nA |
| gain_1k, lna_ac | 40 ± 1.5 dB | 39.72 to 39.84 dB | |
| low_corner, lna_ac | ≤ 300 Hz | 226.6 to 239.0 Hz | |
| high_corner, lna_ac | 5 to 12 kHz | 7.08 to 8.57 kHz | |
| noise, lna_noise | ≤ 8 uV rms | 6.61 uV rms | ff_hot |
| headroom, lna_op | ≥ 50 mV | 89.9 mV, folding sinks and top mirror included | tt |
| lna_stability, lna_loop | ≥ 60 deg | 88.2 deg | ff_hot |
| model_agreement, model | ≤ 5 % | 3.95 % | ff_hot (1.33 % at tt) |
| spike_agreement, model | ≤ 5 % | 4.91 % | ff_hot, worst of 500, 300 and 150 uVpp spikes (3.53 % at tt) |
| classes_stretch (stretch), record | ≤ 5 % | 0.81 % of 993 spikes | tt, model |
| sequencer_bench, logic | 0 failures | 0 | 38 scenarios |
| sequencer_reset, logic | 0 unknown outputs | 0 | |
| flow_routed, flow | 0 violations | 0 | |
| flow_slack_slow, flow | ≥ 0 ns | 0.32 ns | ss_100C_1v60, 5 % derate |
| flow_slack_fast, flow | ≥ 0 ns | 0.12 ns | ff_n40C_1v95, 5 % derate |
| detector_gain, detectors | ≥ 66 dB | 67.4 dB | ss_cold |
| hold_droop, detectors | ≤ 0.25 mV | 0.10 mV | ff_hot |
| peak_leak_direction, detectors | ≥ 0 uV/ms | 0.2 uV/ms | ss_cold |
| trough_leak_direction, detectors | ≥ 0 uV/ms | 0.4 uV/ms | tt |
| peak_overshoot, detector_loop | ≤ 0.1 mV | −0.15 mV | ff_hot, worse of a 25 mV and a 7.5 mV half-sine |
| trough_overshoot, detector_loop | ≤ 0.1 mV | 0.055 mV | ss_cold, worse of a 25 mV and a 7.5 mV half-sine |
| clear_margin, detectors | ≥ 10 mV | 37.0 mV | ss_cold, worst of symmetric and one-sided holds at ±0.15 and ±0.2 V |
| test_exit_quiet, selftest | 0 LVL edges | 0 | |
| test_abort_quiet, selftest_abort | 0 LVL edges | 0 | |
| recovery, recovery | ≤ 200 us | 145 us | ss_cold |
| common_mode_rejection, lna_ac | ≥ 60 dB | 70.6 dB | ff_hot |
| field_potential_rejection, lna_ac | ≤ 20 dB | 18.4 dB | ss_cold |
| field_quiet, field | 0 LVL edges | 0 | |
| field_spike_error, field | ≤ 8 % | 1.36 % | ff_hot |
| low_corner_floor, lna_ac | ≥ 200 Hz | 226.6 Hz | ss_cold |
| low_corner_mismatch_high and _low, lna_ac | 200 to 300 Hz | 215.4 to 252.2 Hz | tt, mean ± 3 sigma of 30 samples |
| holds_after_exit, selftest | ≤ 5 mV | 0.43 mV | ss_cold |
| holds_after_abort, selftest_abort | ≤ 5 mV | 0.61 mV | ss_cold |
| pa_node_leakage, lna_op | ≤ 5 % of I_PR | 1.51 % | ff_hot |
| pr_cap_share, lna_op | ≤ 5 % of Cf | 2.27 % | ff_hot |
| overload_tail, overload | ≤ 12 mV | 9.04 mV | ff_hot, 2 mVpp spike, 0.5 ms after it ends |
| vpr_source_margin, lna_op | ≥ 400 mV | 747 mV | ff_hot |
| chain_mismatch, chain | ≤ 20 % | 11.3 % | tt, mean + 3 sigma of 30 samples |
| startup_vpr, startup | ≤ 20 ms | 16.0 ms | ss_cold, RST_N low 100 us after the supply ramp |
| startup_aout, startup | ≤ 5 mV | 0.003 mV | ff_hot, 60 ms after the supply ramp |
| dac_step, dac | 0.09 to 0.11 mV | 0.092 to 0.107 mV | every code, both selectors |
| dac_deviation, dac | ≤ 1 LSB | 0.75 LSB | ff_hot |
| dac_decision_error, dac | ≤ 5 % | 8.62 %, pending | ff_hot (1.7 % ss_cold, 4.2 % tt) |
| adaptive_spike_error and adaptive_one_edge, chain_adapt | ≤ 8 %, one LVL edge | 2.38 to 3.08 %, one edge each | |
| adaptive_comparator_high and _low, adaptive | −0.9 to 1.5 mV | −1.14 to 1.65 mV, pending | tt, mean ± 3 sigma of 30 samples |
| adaptive_threshold_low and _high, adaptive | 3 to 6.5 rms | 2.50 to 6.52 rms, pending | tt, model |
| adaptive_false_rate, adaptive | ≤ 1 /s | 0.6 /s | tt, model |
| adaptive_detect_small and _large, adaptive | ≥ 98 % | 100 and 100 % | tt, model |
| adaptive_tracking, adaptive | ≤ 15 % | 5.2 % | tt, model, 4 and 16 uV rms |
| adaptive_mode_change, adaptive | 0 LVL edges | 0 | tt, model |
| lvl_trip_rise and lvl_trip_fall, lvl_trip | 0 to 3 mV above and below THR | 1.93 to 2.45 mV above, 2.20 to 2.52 mV below | every corner at 0, 27 and 70 °C and 1.62, 1.8 and 1.98 V |
| lvl_trip_edges, lvl_trip | 2 | 2 | every corner, supply and temperature as above |
| lvl_marks_ss_hot, lvl_marks_ff_cold and lvl_extra_*, train | 2 first-lobe marks, no other edge | 2, none | ss_cold at 70 °C and ff_hot at 0 °C |
| core_gain_1k (weapex_lna), lna_ac | 40 ± 1.5 dB | 39.72 to 39.84 dB | extracted lna alone |

Every row of the fixed mode is met at every corner, classes_stretch included; the stretch power row is met by the analog part alone, and its miss for the whole channel stands in `signoff/pending`. LVL's trip stays within 3 mV of THR on either side at every corner, supply and temperature of the specification's ranges, because its AOUT device meets a twin on THR (lvl_trip). In the adaptive mode dac_decision_error misses at ff_hot (8.62 % against 5 %), and the comparators' residual misses its 30-sample rows (mean + 3σ 1.65 mV, mean − 3σ −1.14 mV), which also puts the model's threshold at 2.50 to 6.52 rms against 3 to 6.5. The residual's σ is 0.36 to 0.41 mV over 80 samples against the 0.36 mV that the window leaves, so those rows sit at their budget, and the 30 samples that passed before were a favourable draw (doc/design_notes.md). All of these are listed in `signoff/pending`, so weapex ends SIGNOFF OPEN rather than PASS, and weapex_lna ends SIGNOFF PASS. The five planted faults are caught, the anchor tracker stepping down by 1 instead of 5 (sequencer_bench) among them: a short in the I_PR stack (low_corner), a Cin unit drawn on the wrong input (LVS of weapex_lna), the trough hold's zero resistor ten times too long (model_agreement) and CLR reaching CLRD outside IDLE (sequencer_bench). Each pseudo-resistor is an odd-symmetric pair in a p-well of its own (doc/design_notes.md). A 2 mVpp spike, four times the specification's, leaves AOUT 7.8 to 9.0 mV off VCM 0.5 ms after it ends (overload), against 35 to 42 mV with the single units it replaces, and the pair puts 1.6 to 2.3 % of Cf across it (lna_op). With that share cancelled by an equal capacitor in a diagnostic run (`make cancel`, not a row) the gain reads 39.89 to 39.97 dB. The self-test reads 8 to 11 % under its 46.57 mV design value, inside its ±20 %: the design value takes Ct/Cf as drawn, and the pair and the wiring add about 5 % to Cf (lna_ac reads 39.8 dB against the 40.3 dB of 206/2). The crossings outside the locked corners are in [doc/crossings.md](doc/crossings.md), made by `make crossings` with lna extracted. f_L stays at or under 289.3 Hz at every crossing, 3.6 % under the specification's 300 Hz, and its mismatch sigma is 3.1 % at that crossing (`signoff sim crossings/weapex_crossings.toml lna_ac --corner ss_cold_rc_low --samples 30`, lna extracted). What misses at the crossings is listed with its figures in `signoff/pending`, which CI prints.

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives the pins, the test sequence with its design value of 46.57 mV, the characteristics at each corner and the main curves, all from this run and `make plots`.

## Using it

Two commands cover daily work. The first runs the whole-chain bench at typical, the second runs the measurement tests:

```
make chain
make test
```

Both install numpy, scipy and pytest when they are missing. `make bench BENCH=train CORNER=ss_cold` runs any other bench at one corner, and `make signoff` runs the whole sign-off. `make logic` runs the logic's testbenches and reset test, `make flow` takes the logic through the OpenROAD flow, `make diagnostics` runs the level detector's load and kick bench in the adaptive mode at the three corners, and `make plots` redraws the datasheet's curves (it installs matplotlib). `make crossings` runs the shortest bench of each block at the eight crossings outside CI, and [doc/crossings.md](doc/crossings.md) holds its figures. `make cancel` is a diagnostic, not a row: lna_ac at the three corners with the pseudo-resistor pairs' capacitance across Cf cancelled by an equal and opposite capacitor. CI runs `bash .ci/run`, which installs numpy, scipy and pytest, builds the logic, the model and the drawn core's GDS from source with `make`, runs `make test` and `signoff run` on every configuration in signoff/, prints `signoff/pending` and fails on SIGNOFF FAIL.

The project needs `signoff` (installed at /usr/local/bin), ngspice 45 with d_cosim and OSDI, Icarus Verilog, OpenVAF, Magic, OpenROAD-flow-scripts under $FLOW_HOME and the SKY130 PDK under $PDK_ROOT. The verdict is the last line of `signoff run`, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list.

| folder | contents |
|---|---|
| spice/ | one block a file (lna, peak_det, trough_det, level_det, bias, test_mux, adapt_dac) and the top level weapex.spice |
| rtl/ | the logic: test sequencer, adaptive threshold trackers and their top level |
| tb/ | the self-checking testbenches of the sequencer and the trackers, and the reset test |
| model/ | the Verilog-A model of the channel |
| flow/ | the logic's OpenROAD flow configuration, constraints and run script |
| layout/ | the Magic script that draws lna, and its plot |
| benches/ | ngspice decks, one for each bench, the whole-channel harness channel.inc, the model's decks in benches/model/ and the logic bench |
| weapex/ | the peak-to-trough measurement of the chain and train benches, the self-test design value, the model's fit, bench and record, the adaptive bench, the DAC's figures and the capacitance-cancelling diagnostic |
| tests/ | pytest tests, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | the configuration, the locked limits copy and the pending list |
| crossings/ | the crossings configuration, kept out of CI, and the script that judges its figures |
| diagnostics/ | a configuration outside CI for figures the datasheet quotes that no row judges (the level detector's kick, capacitances and currents in the adaptive mode) |
| doc/ | datasheet, design review, design notes, crossings and plots |

## Pins

The pins are listed in the [datasheet](doc/datasheet.md#pins). At power-up RST_N must stay low for at least 100 us after VDD is in range.
