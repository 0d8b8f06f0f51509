Design review findings
======================

The architecture went through one review round before any circuit was drawn, and a
second reading of the plan and the specification later raised four more cases (S1 to
S4). Each finding below names the case that failed, how serious it is, what was changed
and the run that now covers it. Rows named in the last column are sign-off rows of
``signoff/weapex.toml`` or its locked limits file; a row still open is listed in
``signoff/pending``.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - The two detector OTAs conduct at opposite rails (peak near VDD - 0.25 V, trough
       near 0.25 V), so their finite-gain offsets add in PEAK - TROUGH. With a plain
       symmetrical OTA (A0 about 200) a 50 mV spike reads 5 to 6.5 mV short.
     - serious
     - Cascoded output mirrors in both detector OTAs, A0 of 66 dB or more at every
       corner. The gap over A0 has its own 0.65 mV budget line.
     - ``detector_gain`` (detectors.a0_db), ``spike_error`` with both detectors in the
       chain, ``detector_mismatch``
   * - DR2
     - A trough rectifier with a fixed gate leaks I_ref exp(-dV/UT) while it blocks. At
       ff_hot this reached 25 pA, a 2 mV droop before the sample.
     - serious
     - Blocking set as a current (0.3 pA at ff_hot), a 1 nA replica for the rectifier
       gates in ``bias``, and a VCM window whose lower edge keeps the hold 0.25 V from
       the conducting level.
     - ``hold_droop`` (detectors.droop_mv), ``spike_error`` at ff_hot
   * - DR3
     - The train's 250 uVpp spike could not pass 8 % (2.0 mV against 3.05 mV of fixed
       error lines) and peaked within 1.4 mV of THR plus hysteresis.
     - serious
     - Error budget restated in millivolts (1.6 mV). The train uses 500 and 300 uVpp
       spikes with THR = VCM + 5 mV.
     - ``spike_train`` (train.ptp_error_max_pct)
   * - DR4
     - At ss_cold the amplifier's input devices need Vsg = 0.90 V, so VCM = 0.55 V left
       the tail 36 mV above saturation.
     - serious
     - VCM taken from a replica of the input device in ``bias``. Each input device sits
       in its own well tied to its source.
     - ``headroom`` (lna_op.headroom_mv) at ss_cold
   * - DR5
     - Leaving test mode made a false spike. TSTEP stayed high until TEST fell, so AOUT
       stepped above THR, and a pending CLR could clear the holds in READ_TROUGH.
     - serious
     - TSTEP falls when READ_TROUGH ends. Every exit passes through a four-cycle EXIT that
       clears both holds, and CLR reaches CLRD only in IDLE.
     - ``test_exit_quiet`` (selftest.lvl_edges_after_exit), ``test_abort_quiet``
       (selftest_abort.lvl_edges_after_abort), logic bench (not built)
   * - DR6
     - TOUT floats in IDLE. When SELP closes in SETTLE its charge lands on PEAK, which
       the peak loop cannot undo (61 to 75 mV read against 50 mV).
     - serious
     - SELP is high through CLEAR, so TOUT is cleared together with PEAK.
     - ``selftest`` with TOUT started at 1.5 V
   * - DR7
     - Nothing reset the pseudo-resistor nodes. At ss_cold an electrode step or power-up
       leaves AOUT off VCM for tens of seconds.
     - serious
     - An nMOS reset switch across each pseudo-resistor pair, on while ARST is high
       (RST_N low and the first two cycles of CLEAR), off with its gate at VSS.
     - ``recovery`` (recovery.recovery_us, 200 us at ss_cold)
   * - DR8
     - Clearing the holds to VCM dumped up to 200 fC into VCM at each CLR, a glitch that
       reaches THR through the accelerator's DAC.
     - serious
     - VCLP and VCLT come from their own branches, 50 mV beyond the baseline on each
       side, so each loop makes the final acquisition.
     - ``spike_train`` (clears between spikes), ``spike_error``
   * - DR9
     - The noise budget left out the two bench source resistors.
     - minor
     - Rs = 10 kOhm in every bench; 1.25 uV in the budget.
     - ``noise`` (lna_noise.vn_in_uvrms)
   * - DR10
     - Test-mode error lines were undercounted (band-pass decay, TOUT sharing onto
       TROUGH, the feedback parasitic on Cf).
     - minor
     - Low corner target of 10 Hz or less, the parasitic in the Ct/Cf line, 13.4 % of
       the 20 % total.
     - ``selftest``, ``low_corner``
   * - DR11
     - Ct sat on the inverting input only, so electrode common mode reached AOUT at
       Ct/Cf = 1.
     - minor
     - A matching Ct on the other input, tied to VSS.
     - ``common_mode_rejection`` (lna_ac.cmrr_db)
   * - DR12
     - SELP fell and SELT rose on one clock edge, so the two output switches overlapped.
     - minor
     - One GAP cycle between READ_PEAK and READ_TROUGH.
     - ``selftest`` (sequence order), logic bench (not built)

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - id
     - failing case
     - severity
     - fix or status
     - covered by
   * - S1
     - With a low corner of 10 Hz or less, a 500 uVpp field potential at 20 Hz reaches
       AOUT at 40 dB (45 mVpp). Its crests trip LVL with no spike, fill PEAK, and can hide
       a spike riding on its trough. No bench carried a field potential.
     - serious
     - Closed by the low-corner change below (DR13 to DR18): f_L is set by bias between
       200 and 300 Hz, and the test step now returns under ARST.
     - ``field_potential_rejection`` (lna_ac.lfp_gain_db at 20 Hz, at most 20 dB),
       ``field_quiet``, ``field_spike_error``
   * - S2
     - The chain, train, detector and model figures were signed, so a reading that is
       30 % low passed a one-sided maximum.
     - serious
     - Every one of these figures is a magnitude taken per spike or per sample before the
       maximum or the statistic; only the self-test figure stays signed.
     - ``spike_error``, ``spike_train`` (``weapex.ptp`` and its tests),
       ``detector_mismatch``; the model is not built yet
   * - S3
     - Hold leakage that raises PEAK or lowers TROUGH between spikes cannot be undone by
       the loops. After 100 ms without a spike a 300 uVpp spike could read 33 % high.
     - serious
     - Net leakage must move PEAK down and TROUGH up at every corner; the detectors bench
       prints both signed rates.
     - ``peak_leak_direction``, ``trough_leak_direction``
   * - S4
     - RST_N left both holds uncleared: with CLR low at power-up, TROUGH stayed near 0 V
       and the first spike read about 0.8 V. Every bench hid it by raising CLR during
       reset.
     - serious
     - RST_N now forces EXIT with ARST high, so CLRD is high during reset and for four
       cycles after it. The chain bench keeps CLR low from the start.
     - ``spike_error`` (chain starts with CLR low)

Low-corner change and the review of the first circuit
-----------------------------------------------------

The first circuit passed a 20 Hz field potential at 40 dB (39.9 dB at 20 Hz at ff_hot),
so a local field potential tripped LVL and filled the holds with no spike present. The
low corner is now placed by bias and the self-test steps the non-inverting input. That
change and the review of the first circuit raised the findings below.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR13
     - A pMOS pseudo-resistor cannot be biased at ss_cold, where its replica would need VPR below VSS, so f_L falls to 3 to 37 Hz.
     - serious
     - nfet_01v8 units with the gate one replica Vgs above VCM, fed from a pMOS stack at VDD. lna_op prints VPR above VCM and the stack's margin.
     - ``low_corner``, ``low_corner_floor``, ``field_potential_rejection``, ``vpr_source_margin``, field at ss_cold
   * - DR14
     - f_L spreads by 1.7 over the crossings against the 1.5 of the 200 to 300 Hz window.
     - serious
     - f_L centred at 250 Hz at tt (lna_ac, schematic). The crossings run records the cases outside the locked corners.
     - doc/crossings.md (``make crossings``), field at every corner
   * - DR15
     - The default gmin and abstol are of the order of I_PR and fake the low corner.
     - serious
     - Every bench holding lna or bias runs at gmin and abstol of 1e-15 or less, with a 10 fS shunt on every node for the operating point. lna_op prints the net junction current on the OTA inputs and the I_PR line.
     - ``pa_node_leakage`` (lna_op.pa_leak_pct, at most 5 %)
   * - DR16
     - The pseudo-resistor is exponential beyond UT, so a linear design value of the self-test misses by 4 to 5 %.
     - serious
     - Ct switched on the non-inverting input, so the step raises AOUT onto the slow branch. The design value k (Ct/Cf) VTST comes from ``weapex.selftest_value``, which integrates the pseudo-resistor's own law at the tt corners (k = 0.931 with the pairs' tanh law, 46.57 mV).
     - ``selftest``
   * - DR17
     - From power-up VPR comes in on the slow side, so f_L stays low for milliseconds and no bench started from zero.
     - minor
     - A start-up bench ramps VDD from 0 and reports when VPR is within 2 mV of its final level. While RST_N is low an nMOS follower in bias lifts the IPR line toward a level below its own at every corner, and the 16 pA does the rest; it acts on RST_N only, and a reset in operation leaves the line where it is. RST_N low for 100 us after the supply ramp is the datasheet's power-up minimum, which AOUT needs to come up off its rails.
     - ``startup_vpr`` (startup.vpr_settle_ms, at most 20 ms), ``startup_aout`` (startup.aout_offset_mv, at most 5 mV)
   * - DR18
     - Replica-to-unit mismatch had no budget.
     - minor
     - Four replica units, 20 um² pseudo-resistor units, long divider units and honest mismatch on the OTA input pair, whose offset moves f_L by 4 % per mV.
     - ``low_corner_mismatch_high``, ``low_corner_mismatch_low`` (30 samples at tt)
   * - DR19
     - The diode pseudo-resistors carried 1e-20 to 7e-17 A, so gmin set the 1.8 Hz low corner.
     - serious
     - Bias-set pseudo-resistors as above; lna_ac sweeps from 1 mHz and fails without a crossing.
     - ``low_corner``, ``low_corner_floor``
   * - DR20
     - The detector loop's phase margin fell to 36 to 40 deg at 100 pA of tracking current.
     - serious
     - 8 pF hold with a 750 kOhm zero and an undegenerated input pair; detector_loop sweeps 100 pA to 100 nA and a slow half-sine prints each hold's overshoot.
     - ``peak_stability``, ``trough_stability``, ``peak_overshoot``, ``trough_overshoot``
   * - DR21
     - A clear from a full-range hold shared its charge with a clear level behind megohms and left PEAK above the baseline.
     - serious
     - Both clear levels come from one branch with 1 MOhm between them, so the two clears cancel through it. The shortest CLR pulse is 20 us.
     - ``clear_margin`` (detectors.clear_margin_mv, at least 10 mV)
   * - DR22
     - TEST dropped in STEP returned the step without ARST, and TROUGH re-acquired -8 to -10 mV.
     - serious
     - TSTEP stays high through DONE and falls on entry to EXIT, which now holds ARST for its first two cycles.
     - ``holds_after_exit``, ``holds_after_abort`` (at most 5 mV)
   * - DR23
     - The detectors' output cascodes sat at 26 to 47 mV of Vds where each OTA conducts, and A0 was measured elsewhere.
     - serious
     - Each squeezed cascode takes its own rectifier gate line; A0 is measured with each output servoed to its level at 1 nA.
     - ``detector_gain``
   * - DR24
     - The self-test compared with a fixed 50 mV and the detectors bench sampled from a level no LVL makes.
     - minor
     - Design value from VTST and the band-pass as in DR16; the detectors bench carries level_det and samples 1 ms after its first edge.
     - ``selftest``, ``detector_mismatch``

Review of the landed channel and of the drawn core
--------------------------------------------------

The landed channel was read again as a design, block by block, and the drawn amplifier core
was run alone at corners of its own inside the specification's ranges. The findings below
were each confirmed with single benches or small decks before anything was changed. Each
is repaired; what still misses at the crossings outside the locked corners is listed in
signoff/pending with its figures.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR25
     - The model agreed on the test pulse only through a charge term fitted on steps that all raise AOUT. On the chain's 500 uVpp spike the model held 7 % more than the transistors, and 10 to 11 % more at 300 and 150 uVpp. The transistor step response depended on direction at tiny amplitude.
     - serious
     - The direction dependence was the kit's charge model of the single pseudo-resistor unit, whose capacitance changes sign with Vds (-14.7 fF just above zero, +14.0 fF just below, at tt); the simulator's tolerances, time step and the reset were ruled out (doc/design_notes.md). With the odd-symmetric pairs of DR29 the two units of a pair see Vds of opposite sign, and the model bench fits each direction's own Cf from its small steps: 199.7 to 200.5 fF both ways at the three corners (cf_rising_ff, cf_falling_ff). The model carries one Cf and the pairs' law I0 tanh(V/2UT), fitted on 20 uV and 2 mV steps of both directions, and the spikes agree within 4.92 % at every corner (1.14 % at ss_cold, 3.49 % at tt, 4.92 % at ff_hot; model bench, lna extracted).
     - ``spike_agreement`` (model.spike_agree_pct, at most 5 %, 500, 300 and 150 uVpp at every corner), ``model_agreement``
   * - DR26
     - No test exercised the model and record code, so a doubled amplitude, doubled noise, a halved agreement or a swapped knee sign all passed.
     - serious
     - Known-answer tests of the spike and noise generators, classification in both class orders, the detector fit on a synthetic run, the pairs' step decay and each direction's feedback fit, the agreement figures from written runs, the model's defaults against the fit's design values, and truncated or garbled inputs.
     - pytest (tests/test_record.py, tests/test_model.py, tests/test_fit.py, tests/test_pair_law.py)
   * - DR27
     - A one-sided full-range hold was not cleared in 20 us. The 1 MOhm between the clear levels cancels only the charge of a symmetric clear, so PEAK alone at +0.2 V was left 24.6 mV above VCM at ss_cold (detectors with the single-hold clears, schematic), where its loop cannot bring it down.
     - serious
     - Each clear level is held by its own servo on VCM with a strong device on the side a clear pushes it (an nMOS sink on VCLP, an nMOS follower on VCLT) and about 40 nA for both. The detectors bench clears symmetric holds at ±0.15 V and single holds at ±0.15 and ±0.2 V and takes the worst.
     - ``clear_margin`` (detectors.clear_margin_mv, at least 10 mV) at every corner, ``power``
   * - DR28
     - The detector loop's margin was swept only from 100 pA. At ff_hot it reads 31.0 deg for the peak and 36.3 deg for the trough at 10 pA (detector_loop, schematic), and no overshoot row used a spike small enough to spend long below 100 pA.
     - minor
     - The sweep runs from 10 pA and prints peak_pm_low_deg and trough_pm_low_deg. The stability rows keep 100 pA up. The overshoot rows take the worse of the 25 mV half-sine and a 7.5 mV one (a 150 uVpp spike), on which no hold passes the input's extreme by more than 0.055 mV at any corner.
     - ``peak_overshoot``, ``trough_overshoot``, ``peak_stability``, ``trough_stability`` (detector_loop)
   * - DR29
     - A 2 mVpp spike leaves AOUT 35 to 42 mV off VCM 0.5 ms after it ends (lna extracted), four to five times a linear high-pass's tail, and a CLR in that tail leaves PEAK above a following spike's crest.
     - serious
     - Each pseudo-resistor is two units in anti-series in a p-well of its own, tied to their joined sources, with its replicas in the same well, so gate and body ride on the middle node and the pair conducts I0 tanh(V/2UT) both ways. A 50 fF pMOS gate on the middle node, a sink on bias's new VIS line and a 5 nA follower that drives each deep n-well at its middle node's level complete it; Cf is two units and Cin 206. The tail is 7.86 to 9.17 mV at the three corners and 7.37 to 9.16 mV over the eight crossings (overload, lna extracted). layout/lna.tcl draws the pairs in two pockets; weapex_lna is DRC and LVS clean with its gain row met on the extraction. The datasheet gives the tail against the spike's size.
     - ``overload_tail`` (overload.tail_mv, at most 12 mV, every corner), weapex_lna (DRC, LVS, ``core_gain_1k``), doc/crossings.md
   * - DR35
     - In the kit's model a pseudo-resistor unit at Vds near zero adds about -14 fF across Cf, which raises the gain by 1.2 to 1.5 dB and f_L by about 13 %.
     - serious
     - lna_op prints the unit's cgd and cds and, from a probe copy of a whole pair on the core's own lines, its net capacitance across Cf as a share of Cf's two units. With the pairs and their middle-node capacitance the share is 1.55 to 2.27 % at the three corners and 1.42 to 2.39 % over the eight crossings (lna extracted). The probe's middle node is held at the core's at DC, since the kit model's kink makes the share hang on the sign of a unit's Vds at tens of microvolts. Cf is two units and Cin 206, so the gain is 39.72 to 39.84 dB in lna_ac and 39.89 to 39.97 dB with the share cancelled by an equal capacitor (``make cancel``, a diagnostic, doc/design_notes.md).
     - ``pr_cap_share`` (lna_op.pr_cap_share_pct, at most 5 %, every corner), ``gain_1k``
   * - DR36
     - f_L reads 318 Hz at ff, 1.62 V, 0 °C with low passives and 185 Hz at ss, 1.98 V, 70 °C with high passives, outside the five crossings run.
     - serious
     - Those corners and ff, 1.62 V, 0 °C with high passives join the crossings run, eight in all. f_L is centred at 235 Hz at tt (226.6 to 239.0 Hz at the three corners) and reads 186.6 to 289.3 Hz over the crossings, 3.6 % under 300 Hz at ss_cold_rc_low, where its mismatch sigma is 3.1 % (30 samples, not a row). σ(f_L) at tt is 2.6 %, so the mismatch rows hold (215.4 to 252.2 Hz). The project's floor of 200 Hz and 20 dB at 20 Hz misses at the two hot, high-cap crossings (186.6 and 188.1 Hz, 20.21 and 20.10 dB), where the field bench marks no LVL edge before the spike and reads the spike within 1.05 %.
     - doc/crossings.md (``make crossings``), the misses listed in signoff/pending
   * - DR37
     - The headroom figure left out the folding sinks and the top mirror. A sink kept 73 mV of Vds at ff, 1.62 V, 0 °C with high passives, under 4 UT.
     - minor
     - Both join lna_op's margin list. The sinks' degeneration went from 0.1 V to 70 mV and VCN comes from three stacked devices. The least margin over 4 UT is 89.9 mV at the locked corners and 54.6 mV over the crossings (lna extracted, with the pseudo-resistor pairs).
     - ``headroom`` (lna_op.headroom_mv), doc/crossings.md

Review of the adaptive threshold plan
-------------------------------------

The follow-on mode, a threshold that follows each channel's own background, was reviewed as
a plan before any of it was built. The first plan used an analog anchor on a capacitor and a
differential-difference comparator referred to VCM. The findings below changed it to the
mode now built: two quantile trackers in logic on CLK, one clocked comparator shared by both,
a DAC, and the level detector's continuous comparator against V_T. The rows named are project
rows of ``signoff/weapex.toml``, on the model fitted at tt unless they are transistor rows.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR30
     - The analog anchor's time constant was 1000 times off: 10 pF, 0.8 mV and 300 pA give
       107 us, not 110 ms. The anchor then follows the noise waveform, LVL fires 1,500 times
       a second, and one 300 uVpp spike lifts V_T to 38 mV. A 110 ms analog anchor needs
       50 fA, below the leakage of one diffusion at 70 °C.
     - serious
     - The trackers are accumulators in logic (8 integer and 9 fractional bits, the median
       stepping ±1, the anchor +1 and −5), so settling needs no small current, and the codes
       freeze when CLK stops. V_T comes within half an rms of its level 489 ms after ADAPT rises (model at tt).
     - ``sequencer_bench`` (logic.failures, the adaptive testbench's reference model),
       ``adaptive_mode_change``, ``adaptive_false_rate``
   * - DR31
     - The threshold was measured from VCM while the anchor follows AOUT's own baseline, so
       the amplifier's offset entered (k + 1) times: with σ(V_os) = 0.3 mV, V_T spanned
       −1.7σ to +10.6σ over ±3σ, and on 1.6 % of channels it sat below the baseline.
     - serious
     - A median tracker on AOUT and T = M + 4.5·(M − A) − 9 codes, the 9 codes taking
       off most of LVL's 1 mV upper hysteresis, so V_T is measured from AOUT's own median.
     - ``adaptive_threshold_low`` and ``_high``, ``adaptive_tracking``
   * - DR32
     - In a differential-difference comparator the second pair's offset enters V_T k times,
       and meeting the window would need about 3,000 um² per device on AOUT.
     - serious
     - k is applied to codes in logic. One clocked comparator serves both trackers, so its
       offset cancels in M − A. The clocked and continuous comparisons also share their
       AOUT device, so only the two large reference devices and the mirror copies, all off
       AOUT, differ between them. The AOUT device is the old pair's size, so CL is unchanged
       (lna_ac at tt: f_H 8.11 kHz against 8.03 kHz before).
     - ``adaptive_comparator_high`` and ``_low`` (30 mismatch samples at tt),
       ``high_corner``
   * - DR33
     - The plan took the 2 mVpp spike's tail for slewing.
     - serious
     - Odd-symmetric pseudo-resistors (DR29 above).
     - ``overload_tail``
   * - DR34
     - Quantile rows on transistors (a 200 ms run at every corner and 30 mismatch runs)
       would take 9 core-hours, beyond a 30-minute CI, and end before a tracker settles.
     - serious
     - Transistor benches cover the building blocks: the DAC at every corner, the
       comparators' residual over 30 mismatch samples at tt, and the whole chain at every
       corner with ADAPT high from its presets. The quantile, false-rate, tracking and
       mode-change records run on the model, fitted from those blocks at tt.
     - ``dac_step``, ``dac_deviation``, ``dac_decision_error``, ``adaptive_spike_error``,
       ``adaptive_one_edge``, the model rows above
   * - DR38
     - LVL's trip moved from THR − 3.3 mV (ss, 70 °C) to THR + 7.7 mV (ff, 0 °C), since XMREF (L=5) drifts against XMIN (L=1).
     - serious
     - THR drives XMTHR, XMIN's twin, in the fixed mode.
     - ``lvl_trip_rise``, ``lvl_trip_fall``, ``lvl_marks_*``, ``lvl_extra_*``
   * - DR39
     - Power rows added 0.27 uW of sequencer cells; the logic with its trackers draws 1.43 uW, so the channel draws 7.27 uW.
     - minor
     - Rows give the logic's flow figure; power_stretch holds for the analog part alone.
     - ``power``, ``power_stretch``
