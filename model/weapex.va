// Weapex channel, behavioural: amplifier, peak and trough holds, level detector

`include "constants.vams"
`include "disciplines.vams"

module weapex_model(vdd, vss, in, inref, ctb, arst, clrd, thr, vcm, aout, peak, trough, lvl);
    inout vdd, vss, in, inref, ctb, arst, clrd, thr, vcm, aout, peak, trough, lvl;
    electrical vdd, vss, in, inref, ctb, arst, clrd, thr, vcm, aout, peak, trough, lvl;
    electrical inm, inp, state;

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

    // logic inputs
    parameter real v_logic = 20e-3 from (0:inf);

    real ut, half, reset, clear;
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

        // level detector: state runs from -1 to 1, and its own level widens the threshold
        I(state, vss) <+ 1e-6 * (V(state, vss)
            - tanh((V(aout, thr) - offset_level + 0.5 * hysteresis * V(state, vss)) / v_decide));
        I(state, vss) <+ 1e-6 * tau_level * ddt(V(state, vss));
        V(lvl, vss) <+ half * (1 + V(state, vss));
    end
endmodule
