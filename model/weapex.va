// Weapex channel, behavioural: amplifier, peak and trough holds, level detector, adaptive threshold

`include "constants.vams"
`include "disciplines.vams"

module weapex_model(vdd, vss, in, inref, ctb, arst, clrd, thr, vcm, aout, peak, trough, lvl,
                    adapt, vt);
    inout vdd, vss, in, inref, ctb, arst, clrd, thr, vcm, aout, peak, trough, lvl, adapt, vt;
    electrical vdd, vss, in, inref, ctb, arst, clrd, thr, vcm, aout, peak, trough, lvl, adapt, vt;
    electrical inm, inp, state, median, anchor;

    // amplifier
    parameter real cin = 20.6e-12 from (0:inf);
    parameter real cf = 0.2e-12 from (0:inf);
    parameter real ct = 0.2e-12 from [0:inf);
    parameter real cout = 1.4e-12 from (0:inf);
    parameter real gm = 20e-6 from (0:inf);
    parameter real a0 = 1e4 from (1:inf);
    parameter real slew_current = 0.7e-6 from (0:inf);
    parameter real i0 = 16e-12 from (0:inf);
    parameter real headroom_high = 0.15 from (0:inf);
    parameter real headroom_low = 0.15 from (0:inf);
    parameter real g_reset = 1e-5 from (0:inf);

    // detectors
    parameter real ch = 8e-12 from (0:inf);
    parameter real offset_peak = 0;
    parameter real offset_trough = 0;
    parameter real g_track_peak = 1e-6 from (0:inf);
    parameter real g_track_trough = 1e-6 from (0:inf);
    parameter real v_knee = 20e-6 from (0:inf);
    parameter real droop_peak = 0;
    parameter real droop_trough = 0;
    parameter real clear_peak = -0.2;
    parameter real clear_trough = 0.2;
    parameter real g_clear = 1e-5 from (0:inf);

    // level detector
    parameter real offset_level = 0;
    parameter real hysteresis = 1e-3 from [0:inf);
    parameter real v_decide = 0.1e-3 from (0:inf);
    parameter real tau_level = 2e-6 from (0:inf);

    // adaptive threshold: trackers, DAC and the clocked comparator
    parameter real lsb = 0.1e-3 from (0:inf);
    parameter real dac_centre = 0;
    parameter real offset_clocked = 0;
    parameter real settle_share = 0;
    parameter real decisions = 50e3 from (0:inf);
    parameter real fraction = 512 from (0:inf);
    parameter real anchor_down = 5 from (0:inf);
    parameter real gain_k = 4.5 from [0:inf);
    parameter real threshold_shift = 9 from [0:inf);
    parameter real anchor_preset = -25 from (-inf:0];
    parameter real v_clocked = 20e-6 from (0:inf);
    parameter real tau_preset = 10e-6 from (0:inf);

    // logic inputs
    parameter real v_logic = 20e-3 from (0:inf);

    real ut, half, reset, clear, adaptive, above_median, above_anchor, step, spread, level_ref;
    real shown_median, shown_anchor;
    real v_high, v_low, ota, knee_peak, knee_trough, error_peak, error_trough;

    analog function real softplus;
        input x, width;
        real x, width;
        softplus = x > 40 * width ? x : width * ln(1 + exp(x / width));
    endfunction

    analog begin
        ut = $vt;
        half = 0.5 * V(vdd, vss);
        reset = 0.5 * (1 + tanh((V(arst, vss) - half) / v_logic));
        clear = 0.5 * (1 + tanh((V(clrd, vss) - half) / v_logic));

        // input capacitors, Ct on the non-inverting side and its twin to VSS
        I(in, inm) <+ cin * ddt(V(in, inm));
        I(aout, inm) <+ cf * ddt(V(aout, inm));
        I(inm, vss) <+ ct * ddt(V(inm, vss));
        I(inref, inp) <+ cin * ddt(V(inref, inp));
        I(vcm, inp) <+ cf * ddt(V(vcm, inp));
        I(ctb, inp) <+ ct * ddt(V(ctb, inp));

        // pseudo-resistor pairs, I = I0 tanh(V / 2UT) with V across the pair
        I(aout, inm) <+ i0 * tanh(V(aout, inm) / (2 * ut));
        I(vcm, inp) <+ i0 * tanh(V(vcm, inp) / (2 * ut));

        // reset switches
        I(aout, inm) <+ g_reset * reset * V(aout, inm);
        I(inp, vcm) <+ g_reset * reset * V(inp, vcm);

        // OTA: gm with a slew limit, finite gain, load, output range
        ota = slew_current * tanh(gm * V(inp, inm) / slew_current);
        v_high = V(vdd) - headroom_high;
        v_low = V(vss) + headroom_low;
        I(vcm, aout) <+ ota - gm / a0 * V(aout, vcm);
        I(aout, vss) <+ cout * ddt(V(aout, vss));
        I(aout, vss) <+ 1e-3 * (softplus(V(aout) - v_high, 10e-3) - softplus(v_low - V(aout), 10e-3));

        // peak and trough holds: smooth rectifiers into CH, droop, clear to VCL
        error_peak = V(aout) + offset_peak - V(peak);
        error_trough = V(trough) - V(aout) - offset_trough;
        knee_peak = softplus(error_peak, v_knee);
        knee_trough = softplus(error_trough, v_knee);
        I(vss, peak) <+ g_track_peak * knee_peak - droop_peak;
        I(trough, vss) <+ g_track_trough * knee_trough - droop_trough;
        I(peak, vss) <+ ch * ddt(V(peak, vss));
        I(trough, vss) <+ ch * ddt(V(trough, vss));
        I(peak, vcm) <+ g_clear * clear * (V(peak, vcm) - clear_peak);
        I(trough, vcm) <+ g_clear * clear * (V(trough, vcm) - clear_trough);

        // adaptive trackers, in volts from the DAC's centre
        // Each integrates its clocked decisions at the rate they come, one fractional LSB a
        // step, so the 0.1 mV codes themselves are left out. ADAPT low presets them.
        adaptive = 0.5 * (1 + tanh((V(adapt, vss) - half) / v_logic));
        step = decisions * lsb / fraction;
        // V_D is still settling from the other code when the comparator decides
        shown_median = V(median) + settle_share * (V(median) - V(anchor));
        shown_anchor = V(anchor) - settle_share * (V(median) - V(anchor));
        above_median = tanh((V(aout, vcm) - dac_centre - shown_median - offset_clocked) / v_clocked);
        above_anchor = tanh((V(aout, vcm) - dac_centre - shown_anchor - offset_clocked) / v_clocked);
        I(median) <+ ddt(V(median)) - adaptive * step * above_median
            + (1 - adaptive) * V(median) / tau_preset;
        I(anchor) <+ ddt(V(anchor))
            - adaptive * step * 0.5 * ((1 + above_anchor) - anchor_down * (1 - above_anchor))
            + (1 - adaptive) * (V(anchor) - anchor_preset * lsb) / tau_preset;
        spread = softplus(V(median) - V(anchor), 0.01 * lsb);
        V(vt, vss) <+ V(vcm, vss) + dac_centre + V(median) + gain_k * spread - threshold_shift * lsb;

        // level detector: state runs from -1 to 1, and its own level widens the threshold
        level_ref = adaptive * V(vt, vss) + (1 - adaptive) * V(thr, vss);
        I(state, vss) <+ 1e-6 * (V(state, vss)
            - tanh((V(aout, vss) - level_ref - offset_level + 0.5 * hysteresis * V(state, vss))
                   / v_decide));
        I(state, vss) <+ 1e-6 * tau_level * ddt(V(state, vss));
        V(lvl, vss) <+ half * (1 + V(state, vss));
    end
endmodule
