# Crossings

The locked corners pair slow transistors with low supply, cold and high passives (ss_cold), and fast transistors with high supply, heat and low passives (ff_hot). The specification's ranges also allow the other pairings, so each block's shortest bench was run once at the eight crossings below, with mismatch off. The figures come from `make crossings` on 2026-12-23, with the odd-symmetric pseudo-resistor pairs in lna, lna simulated on its extraction (capacitance only) and the other blocks on their schematics. The corners and benches are in crossings/weapex_crossings.toml, which holds no rows and sits outside signoff/, so CI never runs it. crossings/table.py then judges each figure against its row in signoff/weapex.toml and the locked limits, and the target exits non-zero while any figure misses.

| corner | process | VDD | temperature | res and cap |
|---|---|---|---|---|
| ss_hot | ss | 1.62 V | 70 °C | nominal |
| ff_cold | ff | 1.98 V | 0 °C | nominal |
| ff_hot_low | ff | 1.62 V | 70 °C | nominal |
| ss_cold_rc_low | ss | 1.62 V | 0 °C | low |
| ff_hot_rc_high | ff | 1.98 V | 70 °C | high |
| ff_cold_low_rc_low | ff | 1.62 V | 0 °C | low |
| ss_hot_high_rc_high | ss | 1.98 V | 70 °C | high |
| ff_cold_low_rc_high | ff | 1.62 V | 0 °C | high |

The first three crossings take nominal passives. Cf is the one passive that moves a row by much (the low corner), and the cases where it pushes hardest, low cap at cold and high cap at heat, are the next two. The last three push the low corner further (fast transistors at the low supply and cold with low passives, slow ones at the high supply and heat with high passives) and squeeze the folding sinks (fast, low supply, cold, high passives).

## Results

Rows sampled under mismatch (low_corner_mismatch_high and _low, detector_mismatch, chain_mismatch) are left out, since the run has no samples. A negative overshoot means the hold stopped short of the crest, and the bench prints it as it is.

| row | figure | limit | ss_hot | ff_cold | ff_hot_low | ss_cold_rc_low | ff_hot_rc_high | ff_cold_low_rc_low | ss_hot_high_rc_high | ff_cold_low_rc_high |
|---|---|---|---|---|---|---|---|---|---|---|
| common_mode_rejection | lna_ac.cmrr_db | ≥ 60 dB | 71.14 | 71.08 | 71.13 | 70.49 | 71.43 | 70.47 | 71.44 | 71.4 |
| field_potential_rejection | lna_ac.lfp_gain_db | ≤ 20 dB | 19.07 | 17.24 | 19.17 | 16.06 | **20.21, miss** | 16.18 | **20.1, miss** | 18.51 |
| low_corner_floor | lna_ac.f_low_hz | ≥ 200 Hz | 209.3 | 258.1 | 207.8 | 289.3 | **186.6, miss** | 286 | **188.1, miss** | 223.8 |
| gain_1k | lna_ac.gain_db | 38.5 to 41.5 dB | 39.79 | 39.78 | 39.81 | 39.63 | 39.89 | 39.64 | 39.87 | 39.85 |
| low_corner | lna_ac.f_low_hz | ≤ 300 Hz | 209.3 | 258.1 | 207.8 | 289.3 | 186.6 | 286 | 188.1 | 223.8 |
| high_corner | lna_ac.f_high_hz | 5000 to 12000 Hz | 7575 | 8204 | 7615 | 8576 | 7130 | 8620 | 7210 | 7121 |
| pa_node_leakage | lna_op.pa_leak_pct | ≤ 5 % | 1.558 | 0.1996 | 1.543 | 0.1209 | 1.511 | 0.1273 | 1.525 | 0.1141 |
| pr_cap_share | lna_op.pr_cap_share_pct | ≤ 5 % | 1.967 | 1.744 | 1.828 | 2.394 | 1.448 | 2.236 | 1.582 | 1.419 |
| vpr_source_margin | lna_op.vpr_source_margin_mv | ≥ 400 mV | 741.5 | 804.2 | 767.7 | 747.1 | 800.4 | 770.5 | 772.1 | 819.9 |
| headroom | lna_op.headroom_mv | ≥ 50 mV | 120 | 66.87 | 78.9 | 89.94 | 71.43 | 74.41 | 114 | 54.64 |
| noise | lna_noise.vn_in_uvrms | ≤ 8 uV | 6.515 | 5.739 | 6.42 | 6.193 | 6.139 | 6.083 | 6.226 | 5.616 |
| lna_stability | lna_loop.pm_deg | ≥ 60 deg | 88.71 | 88.51 | 88.52 | 88.47 | 88.62 | 88.42 | 88.8 | 88.7 |
| startup_vpr | startup.vpr_settle_ms | ≤ 20 ms | 12.18 | 16.23 | 10.42 | 15.84 | 12.74 | 14.46 | 13.88 | 14.67 |
| startup_aout | startup.aout_offset_mv | ≤ 5 mV | 0.003219 | 0.001321 | 0.003322 | 0.003824 | 0.001344 | 0.003902 | 0.001224 | 0.001516 |
| detector_gain | detectors.a0_db | ≥ 66 dB | 70.76 | **65.73, miss** | 68.44 | 67.5 | 69.06 | **64.98, miss** | 71.46 | **64.88, miss** |
| hold_droop | detectors.droop_mv | ≤ 0.25 mV | 0.0301 | 0.00187 | 0.08512 | 0.0024 | 0.07584 | 0.00214 | 0.02681 | 0.00415 |
| peak_leak_direction | detectors.peak_drift_uv_ms | ≥ 0 uV/ms | 27.9 | 0.7 | 53.3 | 0.3 | 48 | 0.7 | 25 | 0.5 |
| trough_leak_direction | detectors.trough_drift_uv_ms | ≥ 0 uV/ms | 1 | 0.2 | 30.3 | 1.4 | 26.7 | 0.5 | 0.2 | 2.2 |
| clear_margin | detectors.clear_margin_mv | ≥ 10 mV | 41.71 | 39.76 | 43.05 | 41.85 | 38.27 | 42.75 | 36.47 | 38.54 |
| peak_overshoot | detector_loop.peak_overshoot_mv | ≤ 0.1 mV | -0.1311 | -0.1589 | -0.1138 | -0.3784 | -0.077 | -0.2546 | -0.0957 | -0.1341 |
| trough_overshoot | detector_loop.trough_overshoot_mv | ≤ 0.1 mV | 0.0503 | -0.0346 | 0.0193 | 0.0669 | -0.0179 | 0.0117 | 0.0212 | -0.0022 |
| peak_stability | detector_loop.peak_pm_deg | ≥ 45 deg | 61.2 | 59.71 | 60.23 | 61.1 | 51.04 | 61.37 | 55.96 | 54.25 |
| trough_stability | detector_loop.trough_pm_deg | ≥ 45 deg | 60.62 | 65.14 | 62.37 | 58.48 | 58.19 | 60.72 | 59.55 | 62.54 |
| test_exit_quiet | selftest.lvl_edges_after_exit | ≤ 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| holds_after_exit | selftest.hold_after_exit_mv | ≤ 5 mV | 0.3311 | 0.1632 | 0.275 | 0.2773 | 0.096 | 0.2997 | 0.1363 | 0.1484 |
| selftest | selftest.ptp_error_pct | -20 to 20 % | -9.044 | -8.841 | -10.11 | -10.63 | -8.965 | -10.34 | -7.846 | -8.091 |
| spike_error | chain.ptp_error_pct | ≤ 8 % | 0.7426 | 0.948 | 0.8636 | 1.213 | 0.8846 | 1.071 | 0.7479 | 0.8465 |
| field_quiet | field.lvl_edges_before_spike | ≤ 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| field_spike_error | field.ptp_error_pct | ≤ 8 % | 0.8789 | 1.218 | 1.058 | 1.684 | 1.051 | 1.435 | 0.8535 | 1.009 |
| overload_tail | overload.tail_mv | ≤ 12 mV | 8.516 | 8.524 | 8.291 | 9.162 | 7.366 | 9.119 | 7.59 | 7.801 |

| figure, no row | ss_hot | ff_cold | ff_hot_low | ss_cold_rc_low | ff_hot_rc_high | ff_cold_low_rc_low | ss_hot_high_rc_high | ff_cold_low_rc_high |
|---|---|---|---|---|---|---|---|---|
| chain.aout_ptp_mv | 45.76 | 45.2 | 45.63 | 44.14 | 46.28 | 44.22 | 46.37 | 45.99 |
| chain.vcm_v | 0.6553 | 0.8825 | 0.6698 | 0.5406 | 0.9968 | 0.5565 | 0.9845 | 0.507 |
| detector_loop.peak_pm_low_deg | 34.29 | 41.91 | 37.16 | 35.73 | 43.65 | 35.92 | 40.5 | 47.88 |
| detector_loop.trough_pm_low_deg | 37.41 | 48.42 | 42.84 | 34.84 | 49.96 | 40.94 | 44.35 | 55.05 |
| detectors.ptp_error_pct | 0.7381 | 0.9193 | 0.8442 | 1.155 | 0.8613 | 1.031 | 0.737 | 0.8321 |
| field.aout_ptp_mv | 27.89 | 27.37 | 27.92 | 26.64 | 28.38 | 26.7 | 28.35 | 27.95 |
| field.field_peak_mv | 11.59 | 16.74 | 12.92 | 13.37 | 14.48 | 14.92 | 12.79 | 13.27 |
| lna_op.vpr_above_vcm_mv | 223.2 | 293.3 | 182.5 | 332.4 | 182.8 | 293 | 223.4 | 293.1 |
| overload.baseline_mv | -0.538 | -0.4621 | -0.4931 | -0.05887 | -1.136 | -0.1314 | -1.201 | -0.8381 |
| overload.bottom_mv | -103.2 | -103 | -104 | -101.6 | -105 | -101.7 | -104.3 | -103.4 |
| overload.swing_mv | 185.7 | 185.4 | 185.6 | 181.6 | 188.3 | 182 | 188.4 | 187.5 |
| overload.top_mv | 82.5 | 82.44 | 81.61 | 80 | 83.33 | 80.23 | 84.09 | 84.13 |
| selftest.peak_after | 0.6563 | 0.883 | 0.6707 | 0.5414 | 0.9972 | 0.5574 | 0.9848 | 0.5076 |
| selftest.t_exit | 0.000815 | 0.000815 | 0.000815 | 0.000815 | 0.000815 | 0.000815 | 0.000815 | 0.000815 |
| selftest.t_peak | 0.000465 | 0.000465 | 0.000465 | 0.000465 | 0.000465 | 0.000465 | 0.000465 | 0.000465 |
| selftest.t_trough | 0.000575 | 0.000575 | 0.000575 | 0.000575 | 0.000575 | 0.000575 | 0.000575 | 0.000575 |
| selftest.tout_peak | 0.6988 | 0.9261 | 0.7127 | 0.5836 | 1.04 | 0.5996 | 1.028 | 0.5507 |
| selftest.tout_ptp_mv | 42.36 | 42.45 | 41.86 | 41.62 | 42.4 | 41.76 | 42.92 | 42.8 |
| selftest.tout_trough | 0.6564 | 0.8836 | 0.6709 | 0.5419 | 0.9976 | 0.5579 | 0.9852 | 0.5079 |
| selftest.trough_after | 0.656 | 0.8829 | 0.6705 | 0.5411 | 0.9971 | 0.5571 | 0.9847 | 0.5075 |
| startup.vpr_final_mv | 224.6 | 294.7 | 183.9 | 333.6 | 184.4 | 294.2 | 225.1 | 294.4 |
| startup.vpr_tail_mv | 0.1985 | 0.25 | 0.1902 | 0.2492 | 0.2016 | 0.2385 | 0.2055 | 0.1998 |

Every block works at every crossing: each bench found its operating point, the sequencer moved ARST, and the chain, self-test and field benches measured a spike. Seven figures miss their rows: the project's low-corner floor and its 20 Hz row at the two hot, high-cap crossings, and the trough OTA's gain at the three cold, fast crossings. The specification's 300 Hz holds at every crossing: the highest low corner is 289.3 Hz at ss_cold_rc_low, 3.6 % under it. The tail of a 2 mVpp spike stays at 7.37 to 9.16 mV (overload_tail, at most 12 mV), and the folding sinks keep at least 54.6 mV over 4 UT (ff_cold_low_rc_high). Narrow passes are the peak loop's phase margin at ff_hot_rc_high (51.0 deg) and the self-test at ss_cold_rc_low (−10.6 %, inside its ±20 %).

The whole target took about 22 minutes at `-j 3` on an eight-core machine that was running the full sign-off at the same time.

## Low corner under mismatch at ss_cold_rc_low

The crossing with the highest low corner was also run with mismatch (`signoff sim crossings/weapex_crossings.toml lna_ac --corner ss_cold_rc_low --samples 30`, lna extracted, not a row). The 30 samples read 268.4 to 311.9 Hz, mean 288.0 Hz and sigma 9.0 Hz (3.1 %), so mean plus three sigma is 314.9 Hz. The specification's 300 Hz is a nominal figure and holds there; the mismatch rows are judged at tt, where sigma is 2.6 %.

## Misses

### Low corner below 200 Hz and field potentials at ff_hot_rc_high and ss_hot_high_rc_high

These crossings take every term that lowers f_L to its end (high cap, 70 °C, 1.98 V), and f_L reads 186.6 and 188.1 Hz against the project's 200 Hz floor. The gain at 20 Hz follows from it and reads 20.21 and 20.10 dB against 20 dB, close to the 20 to 21 dB that DR14 in the design review expected there. The field bench still holds at both: no LVL edge before the spike and spike errors of 1.05 and 0.85 %. The two misses are therefore limit misses and not a failure of the function, since DR14 puts the field potential at THR only near 26 dB.

The low corner spreads by 289.3/186.6 = 1.55 over the eight crossings, against the 1.5 between the floor and the specification's 300 Hz, so no setting of the divider holds both ends. The divider is set for the specification's figure: f_L sits at 235.0 Hz at tt, which leaves 3.6 % under 300 Hz at ss_cold_rc_low, and the floor gives way at the hot, high-cap end. DR14 names a clock-derived I_PR, which would track Cf, as the next step.

### Pseudo-resistor share of Cf, a probe that left the core's operating point

A first run of this configuration read the pair's share of Cf at 7.44 and 7.29 % at ss_hot and ff_hot_low (1.62 V, 70 °C). lna_op measures the share on a probe copy of the pair whose ends sit at the core's inm and AOUT, and the copy's middle node settled on its own sink and replicas 12 uV below inm, where the core's sits 52 uV above it. In the kit's model each unit's charge has a kink at Vds = 0, so the sign of that tiny Vds decides whether the two units' kinks cancel, and the copy read the single unit's artefact (14.8 fF, flat from 10 Hz to 100 kHz) that the core does not have there: the core's gain at those crossings is 39.79 and 39.81 dB, as elsewhere. The copy's middle node is now held at the core's at DC through 1e12 H, and this run reads 1.42 to 2.39 % at every crossing.

### Trough OTA gain at the cold, fast crossings

The detector gain reads 65.73 dB at ff_cold, 64.98 dB at ff_cold_low_rc_low and 64.88 dB at ff_cold_low_rc_high against 66 dB, and it is the trough OTA that misses. The detectors bench holds no lna. The node voltages below come from an earlier run at ff_cold (65.90 dB then, before the pseudo-resistor pairs changed bias's gate lines). With the OTA output at its 1 nA conducting level, the trough's output sits at 0.214 V, and its output sink (XMsk1 and XMsk2) and cascode (XMskc) share that. A copy of the detectors deck that also prints the open-loop copy's nodes at that operating point gives the sink 112 mV of Vds and the cascode 102 mV. That is barely above the 4 UT (94 mV) that a weak-inversion device needs at 0 °C, so the output resistance drops. Splitting the stack differently cannot help much, because 0.214 V holds only 26 mV more than two saturated devices need. The output's conducting level is what sets the margin.

The miss is small in effect. The row keeps the output gap over A0 within its 0.65 mV line, and 65 dB widens that gap by about 1 % of its value at 66 dB. At ff_cold the detectors' spike error is 0.92 % and the chain's 0.95 %.
