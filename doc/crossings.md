# Crossings

The locked corners pair slow transistors with low supply, cold and high passives (ss_cold), and fast transistors with high supply, heat and low passives (ff_hot). The specification's ranges also allow the other pairings, so each block's shortest bench was run once at the five crossings below, with mismatch off. The figures come from `make crossings` on 2026-12-23, with lna simulated on its extraction (capacitance only) and the other blocks on their schematics, after the reset-line and power-up changes of that day. The corners and benches are in crossings/weapex_crossings.toml, which holds no rows and sits outside signoff/, so CI never runs it. crossings/table.py then judges each figure against its row in signoff/weapex.toml and the locked limits, and the target exits non-zero while any figure misses.

| corner | process | VDD | temperature | res and cap |
|---|---|---|---|---|
| ss_hot | ss | 1.62 V | 70 °C | nominal |
| ff_cold | ff | 1.98 V | 0 °C | nominal |
| ff_hot_low | ff | 1.62 V | 70 °C | nominal |
| ss_cold_rc_low | ss | 1.62 V | 0 °C | low |
| ff_hot_rc_high | ff | 1.98 V | 70 °C | high |

The first three crossings take nominal passives. Cf is the one passive that moves a row by much (the low corner), and the cases where it pushes hardest, low cap at cold and high cap at heat, are the last two crossings.

## Results

Rows sampled under mismatch (low_corner_mismatch_high and _low, detector_mismatch, chain_mismatch) are left out, since the run has no samples. A negative overshoot means the hold stopped short of the crest, and the bench prints it as it is.

| row | figure | limit | ss_hot | ff_cold | ff_hot_low | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|---|---|
| gain_1k | lna_ac.gain_db | 38.5 to 41.5 dB | 40.54 | 40.39 | 40.50 | 40.61 | 40.33 |
| low_corner | lna_ac.f_low_hz | ≤ 300 Hz | 221.0 | 261.6 | 225.9 | **311.0, miss** | 188.7 |
| low_corner_floor | lna_ac.f_low_hz | ≥ 200 Hz | 221.0 | 261.6 | 225.9 | 311.0 | **188.7, miss** |
| high_corner | lna_ac.f_high_hz | 5000 to 12000 Hz | 7420 | 7955 | 7481 | 8029 | 7198 |
| field_potential_rejection | lna_ac.lfp_gain_db | ≤ 20 dB | 19.46 | 17.92 | 19.26 | 16.63 | **20.63, miss** |
| common_mode_rejection | lna_ac.cmrr_db | ≥ 60 dB | 74.92 | 75.03 | 74.86 | 74.14 | 75.60 |
| headroom | lna_op.headroom_mv | ≥ 50 mV | 160.7 | 192.6 | 171.9 | 135.1 | 205.0 |
| pa_node_leakage | lna_op.pa_leak_pct | ≤ 5 % | 4.375 | 0.988 | 4.288 | 0.583 | 4.777 |
| vpr_source_margin | lna_op.vpr_source_margin_mv | ≥ 400 mV | 645.9 | 657.6 | 669.0 | 667.4 | 638.0 |
| noise | lna_noise.vn_in_uvrms | ≤ 8 uV | 6.321 | 5.609 | 6.252 | 5.975 | 6.015 |
| lna_stability | lna_loop.pm_deg | ≥ 60 deg | 87.50 | 87.15 | 86.94 | 86.99 | 87.13 |
| startup_vpr | startup.vpr_settle_ms | ≤ 20 ms | 10.87 | 11.88 | 9.589 | 12.17 | 10.51 |
| startup_aout | startup.aout_offset_mv | ≤ 5 mV | 0.0045 | 0.0065 | 0.0085 | 0.0057 | 0.0058 |
| detector_gain | detectors.a0_db | ≥ 66 dB | 71.04 | **65.90, miss** | 68.70 | 67.68 | 69.31 |
| hold_droop | detectors.droop_mv | ≤ 0.25 mV | 0.0302 | 0.0021 | 0.0849 | 0.0025 | 0.0759 |
| peak_leak_direction | detectors.peak_drift_uv_ms | ≥ 0 uV/ms | 27.9 | 0.7 | 53.3 | 0.2 | 48.0 |
| trough_leak_direction | detectors.trough_drift_uv_ms | ≥ 0 uV/ms | 1.3 | 0.3 | 30.6 | 1.6 | 26.9 |
| clear_margin | detectors.clear_margin_mv | ≥ 10 mV | 29.92 | 31.66 | 32.02 | 25.07 | 34.67 |
| peak_stability | detector_loop.peak_pm_deg | ≥ 45 deg | 60.39 | 58.06 | 57.74 | 60.59 | 48.47 |
| trough_stability | detector_loop.trough_pm_deg | ≥ 45 deg | 60.26 | 64.06 | 61.96 | 58.44 | 56.13 |
| peak_overshoot | detector_loop.peak_overshoot_mv | ≤ 0.1 mV | −0.136 | −0.164 | −0.115 | −0.374 | −0.088 |
| trough_overshoot | detector_loop.trough_overshoot_mv | ≤ 0.1 mV | 0.039 | −0.048 | 0.006 | 0.062 | −0.040 |
| selftest | selftest.ptp_error_pct | −20 to 20 % | 3.01 | 1.32 | 2.25 | 1.61 | 2.03 |
| holds_after_exit | selftest.hold_after_exit_mv | ≤ 5 mV | 0.003 | 0.118 | 0.015 | 0.022 | 0.040 |
| test_exit_quiet | selftest.lvl_edges_after_exit | ≤ 0 | 0 | 0 | 0 | 0 | 0 |
| spike_error | chain.ptp_error_pct | ≤ 8 % | 0.751 | 0.969 | 0.867 | 1.235 | 0.892 |
| field_quiet | field.lvl_edges_before_spike | ≤ 0 | 0 | 0 | 0 | 0 | 0 |
| field_spike_error | field.ptp_error_pct | ≤ 8 % | 0.881 | 1.236 | 1.053 | 1.697 | 1.051 |

Every block works at every crossing: each bench found its operating point, the sequencer moved ARST, and the chain, self-test and field benches measured a spike. Four figures miss their rows, all at the two passive crossings and ff_cold. Two passes are narrow, both at ff_hot_rc_high: the peak loop's phase margin (48.5 deg) and the leakage on the pA nodes (4.78 %).

An earlier run the same day, before the power-up follower's gate and drain were tied while RST_N is high, lost the detectors bench's operating point at ff_cold, ff_hot_low and ss_cold_rc_low; that is the run that showed the floating nodes.

The whole target took 3 min 34 s at `-j 3` on an eight-core machine.

## Misses

### Low corner above 300 Hz at ss_cold_rc_low

The low corner reads 311.0 Hz against the specification's 300 Hz. The pseudo-resistors set f_L near I_PR/(2π·UT·Cf), and this crossing takes every term that raises it to its end: low cap gives the smallest Cf, 0 °C the smallest UT, and 1.62 V is the supply at which f_L is highest. The cap corner is the largest term. It moves both the density and the edge of the one MIM unit that forms Cf, and between ss_cold (res and cap high) and ss_cold_rc_low, which differ only in the passives, f_L went from 228.9 to 312.3 Hz in the first crossings run, on the schematic lna. Temperature and supply add less, as the lna_ac runs below from that first run show (schematic lna, ff, nominal passives, `signoff sim crossings/weapex_crossings.toml lna_ac --corner ff_cold,ff_hot_low --at vdd=1.62,1.98`):

| VDD | 0 °C | 70 °C |
|---|---|---|
| 1.62 V | 271.3 Hz | 239.2 Hz |
| 1.98 V | 257.3 Hz | 228.8 Hz |

From 0 to 70 °C f_L falls by a factor of 1.13, although UT rises by 1.26, and from 1.62 to 1.98 V it falls by 5 %. Neither comes from I_PR. The replica's source current (4·I_PR), printed from a copy of lna_op at these cases and at both passive crossings, stays between 15.4 and 16.6 pA, and it rises slightly with VDD. So each unit's conductance is not exactly I_PR/UT. The replica runs with 291 to 444 mV between VPR and VCM while the units sit near zero Vds, so the replica's drain-induced shift is the likely cause, but these runs do not separate it. Process matters little (ss_hot 233.9 Hz, ff_hot_low 239.2 Hz).

### Low corner below 200 Hz and field potentials at ff_hot_rc_high

This crossing takes every term to the other end (high cap, 70 °C, 1.98 V), and f_L reads 188.7 Hz against the 200 Hz floor. The gain at 20 Hz follows from it and reads 20.63 dB against 20 dB, close to the 20 to 21 dB that DR14 in the design review expected there. The field bench still holds at this crossing: no LVL edge before the spike and a spike error of 1.05 %. The two misses are therefore limit misses and not a failure of the function, since DR14 puts the field potential at THR only near 26 dB.

The low corner spreads by 311.0/188.7 = 1.65 over the crossings on the extraction (1.59 on the schematic), against the 1.5 between the floor and the specification's 300 Hz, so no setting of the divider holds both ends. To first order, scaling I_PR moves every f_L by the same factor. Holding 300 Hz at ss_cold_rc_low needs a factor of at most 0.965, which takes ff_hot_rc_high to 182 Hz. Holding 200 Hz at ff_hot_rc_high needs at least 1.060, which takes ss_cold_rc_low to 330 Hz. The divider now sits at 247.7 Hz at tt (lna_ac on the extraction), above the 230 Hz that DR14 chose to keep 300 Hz at every crossing. A lower centre trades the locked row's miss for a larger miss of the two project rows at ff_hot_rc_high. DR14 names a clock-derived I_PR, which would track Cf, as the next step.

### Trough OTA gain at ff_cold

The detector gain reads 65.90 dB against 66 dB, and it is the trough OTA that misses (the peak OTA has 79.3 dB). The detectors bench holds no lna, so this figure and the node voltages below, from the first run, are the same on the extraction. With the OTA output at its 1 nA conducting level, the trough's output sits at 0.214 V, and its output sink (XMsk1 and XMsk2) and cascode (XMskc) share that. A copy of the detectors deck that also prints the open-loop copy's nodes at that operating point gives the sink 112 mV of Vds and the cascode 102 mV. That is barely above the 4 UT (94 mV) that a weak-inversion device needs at 0 °C, so the output resistance drops. At ss_cold_rc_low the sink has 132 mV (67.7 dB), and at ss_hot it has 155 mV (71.0 dB). Splitting the stack differently cannot help much, because 0.214 V holds only 26 mV more than two saturated devices need. The output's conducting level is what sets the margin.

The miss is small in effect. The row keeps the output gap over A0 within its 0.65 mV line, and 65.90 dB widens that gap by about 1 % of its value at 66 dB. At ff_cold the detectors' spike error is 0.91 % and the chain's 0.96 %.
