`timescale 1ns/1ps

// Adaptive threshold testbench against an integer model of both trackers

module adaptive_tb;

    localparam int HALF_PERIOD = 5000;
    localparam int DRIVE_DELAY = 2000;
    localparam int SAMPLE_DELAY = 7000;
    localparam int MAX_DETAILS = 20;
    localparam int MAX_CYCLES = 2000000;

    // model scale
    // The accumulators are kept in 1/512 code, and one code is 0.1 mV on V_D.
    localparam int FRACTION = 512;
    localparam int FULL_SCALE = 256 * FRACTION - 1;
    localparam int ANCHOR_DOWN = 5;
    localparam int SHIFT = 9;
    localparam int CODE_NV = 100000;
    localparam int CENTRE_CODE = 128;

    localparam int MEDIAN_PRESET = 128;
    localparam int ANCHOR_PRESET = 103;
    localparam int THRESHOLD_PRESET = 231;

    // Gaussian AOUT for the statistical run, in 1/1000 code
    localparam int AOUT_MEDIAN = 131300;
    localparam int AOUT_SIGMA = 8000;
    localparam int SIXTH_Z = -967;
    localparam int MEDIAN_TOLERANCE = 1000;
    localparam int ANCHOR_TOLERANCE = 1500;
    localparam int SETTLE_CYCLES = 60000;
    localparam int WINDOW_CYCLES = 20000;

    // design
    logic clk = 1'b0;
    logic clock_running = 1'b1;
    logic rst_n = 1'b1;
    logic test = 1'b0;
    logic clr = 1'b0;
    logic adapt = 1'b0;
    logic above = 1'b0;
    logic arst, clrd, tstep, selp, selt, ready, track;
    logic [7:0] code_d, code_t;
    logic comparator_clock;

    weapex_logic dut (.clk, .rst_n, .test, .clr, .adapt, .above, .arst, .clrd, .tstep,
                      .selp, .selt, .ready, .track, .code_d, .code_t,
                      .comparator_clock);

    // A stopped clock rests low, and the bench time runs on.
    initial forever begin
        #HALF_PERIOD if (clock_running) clk = 1'b1;
        #HALF_PERIOD clk = 1'b0;
    end

    // reference model
    int median = MEDIAN_PRESET * FRACTION;
    int anchor = ANCHOR_PRESET * FRACTION;
    int model_d = MEDIAN_PRESET;
    int model_t = THRESHOLD_PRESET;
    logic anchor_shown = 1'b0;
    logic stale = 1'b1;
    logic track_last = 1'b0;
    logic [1:0] reset_pipe = 2'b00;
    logic [1:0] adapt_pipe = 2'b00;
    int presets_at_reset = 0;
    int presets_at_adapt = 0;

    function automatic int threshold_of(input int median_code, input int anchor_code);
        int spread, level;
        spread = median_code > anchor_code ? median_code - anchor_code : 0;
        level = median_code + 4 * spread + spread / 2 - SHIFT;
        if (level < 0) return 0;
        if (level > 255) return 255;
        return level;
    endfunction

    task automatic preset_model();
        median = MEDIAN_PRESET * FRACTION;
        anchor = ANCHOR_PRESET * FRACTION;
        anchor_shown = 1'b0;
        stale = 1'b1;
        model_d = MEDIAN_PRESET;
        model_t = threshold_of(MEDIAN_PRESET, ANCHOR_PRESET);
    endtask

    // Blocking assignments, read in order: every value on the right is the
    // one from before the edge.
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_pipe = 2'b00;
            adapt_pipe = 2'b00;
            track_last = 1'b0;
            preset_model();
            presets_at_reset++;
        end else begin
            if (reset_pipe[1] && adapt_pipe[1]) begin
                if (!track_last) begin
                    preset_model();
                    presets_at_adapt++;
                end else if (stale) begin
                    stale = 1'b0;
                    anchor_shown = 1'b1;
                    model_d = anchor / FRACTION;
                end else if (anchor_shown) begin
                    if (above) median = median < FULL_SCALE ? median + 1 : FULL_SCALE;
                    else median = median > 0 ? median - 1 : 0;
                    anchor_shown = 1'b0;
                    model_d = median / FRACTION;
                end else begin
                    if (above) anchor = anchor < FULL_SCALE ? anchor + 1 : FULL_SCALE;
                    else anchor = anchor > ANCHOR_DOWN ? anchor - ANCHOR_DOWN : 0;
                    anchor_shown = 1'b1;
                    model_d = anchor / FRACTION;
                end
                model_t = threshold_of(median / FRACTION, anchor / FRACTION);
            end
            track_last = adapt_pipe[1];
            adapt_pipe = reset_pipe[1] ? {adapt_pipe[0], adapt} : 2'b00;
            reset_pipe = {reset_pipe[0], 1'b1};
        end
    end

    // comparator
    // The decision against the code on V_D in a cycle is taken at that cycle's end and
    // reaches ABOVE just after the edge, so the logic samples it one edge later.
    localparam int SOURCE_LEVEL = 0;
    localparam int SOURCE_SPLIT = 1;
    localparam int SOURCE_COIN = 2;
    localparam int SOURCE_GAUSSIAN = 3;

    int source = SOURCE_LEVEL;
    logic level = 1'b0;
    logic median_level = 1'b0;
    logic anchor_level = 1'b0;
    int coin_seed = 20250117;
    int noise_seed = 31415926;

    logic decision = 1'b0;

    always @(negedge clk) begin
        int aout, shown;
        case (source)
            SOURCE_LEVEL: decision = level;
            SOURCE_SPLIT: decision = anchor_shown ? anchor_level : median_level;
            SOURCE_COIN:  decision = $random(coin_seed) & 1;
            default: begin
                aout = $dist_normal(noise_seed, (AOUT_MEDIAN - CENTRE_CODE * 1000) * (CODE_NV / 1000),
                                    AOUT_SIGMA * (CODE_NV / 1000));
                shown = code_d;
                decision = aout > (shown - CENTRE_CODE) * CODE_NV;
            end
        endcase
    end

    always @(posedge clk) above <= #1 decision;

    // comparison
    int checks = 0;
    int failures = 0;
    int cycles_run = 0;
    logic checking = 1'b0;
    string scenario = "start";

    task automatic note_failure(input string text);
        failures++;
        if (failures <= MAX_DETAILS)
            $display("FAIL %0d us, %s: %s", $time / 1000, scenario, text);
    endtask

    task automatic compare(input string moment);
        checks++;
        if (track !== adapt_pipe[1])
            note_failure($sformatf("%s, track %b against %b", moment, track, adapt_pipe[1]));
        if ($isunknown(code_d) || code_d != model_d)
            note_failure($sformatf("%s, code_d %0d against %0d", moment, code_d, model_d));
        if ($isunknown(code_t) || code_t != model_t)
            note_failure($sformatf("%s, code_t %0d against %0d", moment, code_t, model_t));
    endtask

    // coverage
    int hold_cycles = 0;
    int stopped_checks = 0;
    int median_top = 0;
    int median_bottom = 0;
    int anchor_top = 0;
    int anchor_bottom = 0;
    int threshold_top = 0;
    int threshold_bottom = 0;
    int spread_clamped = 0;

    task automatic count_cases();
        int median_code, anchor_code, spread, level;
        if (!reset_pipe[1]) return;
        if (!adapt_pipe[1]) begin
            hold_cycles++;
            return;
        end
        median_code = median / FRACTION;
        anchor_code = anchor / FRACTION;
        spread = median_code > anchor_code ? median_code - anchor_code : 0;
        level = median_code + 4 * spread + spread / 2 - SHIFT;
        if (median == FULL_SCALE) median_top++;
        if (median == 0) median_bottom++;
        if (anchor == FULL_SCALE) anchor_top++;
        if (anchor == 0) anchor_bottom++;
        if (anchor_code > median_code && level > 0) spread_clamped++;
        if (level > 255) threshold_top++;
        if (level < 0) threshold_bottom++;
    endtask

    // statistics of the Gaussian run
    logic measuring = 1'b0;
    int statistic_checks = 0;
    int median_lowest = 255, median_highest = 0;
    int anchor_lowest = 255, anchor_highest = 0;
    longint median_sum = 0, anchor_sum = 0;
    int median_samples = 0, anchor_samples = 0;

    task automatic check_statistics();
        int shown, target, tolerance;
        shown = code_d;
        statistic_checks++;
        if (!anchor_shown) begin
            target = AOUT_MEDIAN;
            tolerance = MEDIAN_TOLERANCE;
            median_lowest = shown < median_lowest ? shown : median_lowest;
            median_highest = shown > median_highest ? shown : median_highest;
            median_sum += median;
            median_samples++;
        end else begin
            target = AOUT_MEDIAN + SIXTH_Z * AOUT_SIGMA / 1000;
            tolerance = ANCHOR_TOLERANCE;
            anchor_lowest = shown < anchor_lowest ? shown : anchor_lowest;
            anchor_highest = shown > anchor_highest ? shown : anchor_highest;
            anchor_sum += anchor;
            anchor_samples++;
        end
        if (shown * 1000 < target - tolerance || shown * 1000 > target + tolerance)
            note_failure($sformatf("%s code %0d is more than %0d mcode from %0d mcode",
                                   anchor_shown ? "anchor" : "median", shown, tolerance, target));
    endtask

    always begin
        @(posedge clk);
        cycles_run++;
        if (cycles_run > MAX_CYCLES) begin
            $display("FAIL watchdog: the bench ran past %0d cycles", MAX_CYCLES);
            $fatal(1);
        end
        #SAMPLE_DELAY;
        if (checking) begin
            compare("sample");
            count_cases();
            if (measuring) check_statistics();
        end
    end

    // stimulus helpers
    task automatic begin_scenario(input string name);
        scenario = name;
        $display("scenario: %s", name);
    endtask

    task automatic next_cycle();
        @(posedge clk);
        #DRIVE_DELAY;
    endtask

    task automatic run_cycles(input int count);
        repeat (count) next_cycle();
    endtask

    task automatic expect_codes(input int wanted_d, input int wanted_t, input string moment);
        checks++;
        if ($isunknown(code_d) || $isunknown(code_t) || code_d != wanted_d || code_t != wanted_t)
            note_failure($sformatf("%s, codes %0d and %0d against %0d and %0d",
                                   moment, code_d, code_t, wanted_d, wanted_t));
    endtask

    // The preset comes on the third edge after ADAPT rises, two for the
    // synchroniser and one for the rising edge of TRACK.
    task automatic raise_adapt();
        adapt = 1'b1;
        run_cycles(3);
        expect_codes(MEDIAN_PRESET, THRESHOLD_PRESET, "preset after ADAPT rose");
    endtask

    // ADAPT low for some cycles, codes held from the second edge on
    task automatic drop_adapt(input int cycles);
        logic [7:0] held_d, held_t;
        adapt = 1'b0;
        run_cycles(2);
        held_d = code_d;
        held_t = code_t;
        repeat (cycles - 2) begin
            next_cycle();
            expect_codes(held_d, held_t, "held while ADAPT low");
        end
    endtask

    task automatic pulse_reset(input int width);
        rst_n = 1'b0;
        #1000 expect_codes(MEDIAN_PRESET, THRESHOLD_PRESET, "reset asserted");
        compare("reset asserted");
        if (width == 0) begin
            #2000 rst_n = 1'b1;
        end else begin
            next_cycle();
            run_cycles(width - 1);
            rst_n = 1'b1;
        end
        #1000 compare("reset released");
    endtask

    task automatic use_level(input logic value);
        source = SOURCE_LEVEL;
        level = value;
    endtask

    task automatic use_split(input logic for_median, input logic for_anchor);
        source = SOURCE_SPLIT;
        median_level = for_median;
        anchor_level = for_anchor;
    endtask

    // scenarios
    task automatic first_steps();
        begin_scenario("first decisions after a preset");
        use_split(1'b1, 1'b0);
        raise_adapt();
        next_cycle();
        expect_codes(103, 231, "stale decision dropped");
        next_cycle();
        expect_codes(128, 231, "median stepped up");
        next_cycle();
        expect_codes(102, 236, "anchor stepped down");
        next_cycle();
        expect_codes(128, 236, "median stepped up again");
        run_cycles(20);
    endtask

    task automatic hold_while_low();
        begin_scenario("ADAPT low, random decisions");
        source = SOURCE_COIN;
        drop_adapt(200);
    endtask

    task automatic toggles_in_mid_run();
        int widths [6] = '{1, 2, 3, 5, 40, 300};
        foreach (widths[i]) begin
            begin_scenario($sformatf("ADAPT low for %0d cycles in mid-run", widths[i]));
            source = SOURCE_COIN;
            run_cycles(500);
            if (widths[i] < 3) begin
                adapt = 1'b0;
                run_cycles(widths[i]);
            end else begin
                drop_adapt(widths[i]);
            end
            raise_adapt();
        end

        begin_scenario("ADAPT glitch between edges");
        run_cycles(100);
        #1000 adapt = 1'b0;
        #2000 adapt = 1'b1;
        run_cycles(100);
    endtask

    task automatic resets_in_mid_run();
        for (int width = 0; width < 4; width++) begin
            begin_scenario($sformatf("RST_N for %0d cycles while tracking", width));
            source = SOURCE_COIN;
            run_cycles(300);
            pulse_reset(width);
            run_cycles(10);
        end

        begin_scenario("RST_N while held");
        adapt = 1'b0;
        run_cycles(300);
        pulse_reset(1);
        run_cycles(10);
        raise_adapt();
    endtask

    // CLK held low with every input moving, checked every 10 us
    task automatic stop_clock(input int periods, input logic adapt_after);
        int moves;
        moves = 0;
        clock_running = 1'b0;
        repeat (periods) begin
            #(2 * HALF_PERIOD);
            moves++;
            if (moves % 7 == 0) adapt = !adapt;
            if (moves % 3 == 0) above = !above;
            if (moves % 11 == 0) test = !test;
            if (moves % 13 == 0) clr = !clr;
            compare("clock stopped");
            stopped_checks++;
        end
        adapt = adapt_after;
        test = 1'b0;
        clr = 1'b0;
        clock_running = 1'b1;
        next_cycle();
    endtask

    task automatic clock_stops();
        begin_scenario("CLK stopped for 50 ms while tracking");
        source = SOURCE_COIN;
        run_cycles(1000);
        stop_clock(5000, 1'b1);
        run_cycles(200);

        begin_scenario("CLK stopped for 50 ms, ADAPT low when it returns");
        stop_clock(5000, 1'b0);
        run_cycles(200);

        begin_scenario("CLK stopped for 20 ms while held");
        stop_clock(2000, 1'b1);
        run_cycles(200);
    endtask

    // Long runs to both rails, each from a preset. A full swing of the
    // median takes 2^17 of its own decisions.
    task automatic saturation();
        begin_scenario("all below from the presets");
        adapt = 1'b0;
        run_cycles(5);
        use_level(1'b0);
        raise_adapt();
        run_cycles(135000);
        expect_codes(0, 0, "all below");

        begin_scenario("all above from the presets");
        adapt = 1'b0;
        run_cycles(5);
        use_level(1'b1);
        raise_adapt();
        run_cycles(160000);
        expect_codes(255, 246, "all above");

        begin_scenario("median above, anchor below");
        use_split(1'b1, 1'b0);
        run_cycles(56000);
        expect_codes(anchor_shown ? 0 : 255, 255, "spread at full scale");

        begin_scenario("median below, anchor above, from the presets");
        adapt = 1'b0;
        run_cycles(5);
        use_split(1'b0, 1'b1);
        raise_adapt();
        run_cycles(20000);
    endtask

    task automatic statistics();
        begin_scenario("Gaussian AOUT, median 131.3 codes, sigma 8 codes, seed 31415926");
        adapt = 1'b0;
        run_cycles(5);
        source = SOURCE_GAUSSIAN;
        raise_adapt();
        run_cycles(SETTLE_CYCLES);
        measuring = 1'b1;
        run_cycles(WINDOW_CYCLES);
        measuring = 1'b0;
        $display("median code %0d to %0d, mean accumulator %0.3f codes",
                 median_lowest, median_highest,
                 1.0 * median_sum / median_samples / FRACTION);
        $display("anchor code %0d to %0d, mean accumulator %0.3f codes",
                 anchor_lowest, anchor_highest,
                 1.0 * anchor_sum / anchor_samples / FRACTION);
    endtask

    // Fixed seed, so every run drives the same sequence.
    task automatic random_inputs();
        int seed, draw;
        begin_scenario("random ADAPT, RST_N, CLK stops and decisions, seed 20250118");
        seed = 20250118;
        source = SOURCE_COIN;
        repeat (30000) begin
            draw = $unsigned($random(seed)) % 1000;
            if (draw < 10) adapt = !adapt;
            else if (draw < 12) pulse_reset(draw - 10);
            else if (draw < 13) stop_clock(20 + draw, adapt);
            next_cycle();
        end
    endtask

    task automatic require(input int count, input string what);
        if (count == 0) note_failure($sformatf("bench never %s", what));
    endtask

    initial begin
        #1000 rst_n = 1'b0;
        checking = 1'b1;
        #1000 expect_codes(MEDIAN_PRESET, THRESHOLD_PRESET, "first reset asserted");
        compare("first reset asserted");
        run_cycles(2);
        rst_n = 1'b1;
        run_cycles(5);

        begin_scenario("presets after reset");
        expect_codes(MEDIAN_PRESET, THRESHOLD_PRESET, "after reset");

        hold_while_low();
        first_steps();
        toggles_in_mid_run();
        resets_in_mid_run();
        clock_stops();
        saturation();
        statistics();
        random_inputs();

        scenario = "coverage";
        require(presets_at_reset, "reset the trackers");
        require(presets_at_adapt, "preset the trackers on ADAPT");
        require(hold_cycles, "held the trackers");
        require(stopped_checks, "stopped CLK");
        require(median_top, "saturated the median high");
        require(median_bottom, "saturated the median low");
        require(anchor_top, "saturated the anchor high");
        require(anchor_bottom, "saturated the anchor low");
        require(threshold_top, "clamped the threshold high");
        require(threshold_bottom, "clamped the threshold low");
        require(spread_clamped, "clamped a negative spread");
        require(statistic_checks, "checked the Gaussian run");

        $display("presets: %0d at reset, %0d on ADAPT", presets_at_reset, presets_at_adapt);
        $display("cycles: %0d, held %0d, checks in stopped CLK %0d", cycles_run, hold_cycles, stopped_checks);
        $display("rails: median %0d high %0d low, anchor %0d high %0d low",
                 median_top, median_bottom, anchor_top, anchor_bottom);
        $display("threshold clamped %0d high %0d low, spread clamped %0d",
                 threshold_top, threshold_bottom, spread_clamped);
        $display("checks: %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
