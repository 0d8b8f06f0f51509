`timescale 1ns/1ps

// Sequencer testbench against a cycle model of the sequence table

module sequencer_tb;

    `include "sequencer_harness.svh"

    localparam int MAX_WAIT = 200;
    localparam int MAX_CYCLES = 200000;
    localparam int DONE_HOLD = 5;
    localparam int RANDOM_CYCLES = 6000;

    // reference model
    // HELD stands for the cycles in which the reset synchroniser still holds
    // the sequencer after RST_N is released.
    typedef enum int {
        HELD, IDLE, CLEAR, SETTLE, STEP, READ_PEAK, GAP, READ_TROUGH, DONE, EXIT
    } phase_t;

    localparam int PHASES = 10;

    function automatic string phase_name(input phase_t p);
        case (p)
            HELD:        return "HELD";
            IDLE:        return "IDLE";
            CLEAR:       return "CLEAR";
            SETTLE:      return "SETTLE";
            STEP:        return "STEP";
            READ_PEAK:   return "READ_PEAK";
            GAP:         return "GAP";
            READ_TROUGH: return "READ_TROUGH";
            DONE:        return "DONE";
            EXIT:        return "EXIT";
            default:     return "UNKNOWN";
        endcase
    endfunction

    // zero for a state with no fixed length
    function automatic int phase_length(input phase_t p);
        case (p)
            CLEAR:       return 4;
            SETTLE:      return 10;
            STEP:        return 10;
            READ_PEAK:   return 10;
            GAP:         return 1;
            READ_TROUGH: return 10;
            EXIT:        return 4;
            default:     return 0;
        endcase
    endfunction

    function automatic phase_t phase_after(input phase_t p);
        case (p)
            CLEAR:       return SETTLE;
            SETTLE:      return STEP;
            STEP:        return READ_PEAK;
            READ_PEAK:   return GAP;
            GAP:         return READ_TROUGH;
            READ_TROUGH: return DONE;
            EXIT:        return IDLE;
            default:     return p;
        endcase
    endfunction

    // one row of the table: {ARST, CLRD, TSTEP, SELP, SELT, READY}
    function automatic logic [5:0] table_row(input phase_t p, input int cycle, input logic clear);
        case (p)
            HELD:        return 6'b110000;
            IDLE:        return {1'b0, clear, 4'b0000};
            CLEAR:       return {cycle < 2, 5'b10100};
            SETTLE:      return 6'b000100;
            STEP:        return 6'b001100;
            READ_PEAK:   return 6'b001100;
            GAP:         return 6'b001000;
            READ_TROUGH: return 6'b001010;
            DONE:        return 6'b001011;
            EXIT:        return {cycle < 2, 5'b10000};
            default:     return 6'bxxxxxx;
        endcase
    endfunction

    phase_t phase = HELD;
    int cycle = 0;
    logic [1:0] reset_pipe = 2'b00;
    logic [1:0] test_pipe = 2'b00;
    int exits_from [PHASES];

    always @(posedge clk or negedge rst_n) begin
        phase_t following;
        int following_cycle;

        if (!rst_n) begin
            reset_pipe <= 2'b00;
            test_pipe  <= 2'b00;
            phase      <= HELD;
            cycle      <= 0;
        end else begin
            reset_pipe <= {reset_pipe[0], 1'b1};

            following = phase;
            following_cycle = cycle + 1;

            if (!reset_pipe[1]) begin
                following = HELD;
                following_cycle = 0;
            end else if (phase == HELD) begin
                following = EXIT;
            end else if (phase == IDLE) begin
                if (test_pipe[1]) following = CLEAR;
            end else if (phase != EXIT && !test_pipe[1]) begin
                following = EXIT;
                exits_from[phase]++;
            end else if (cycle + 1 == phase_length(phase)) begin
                following = phase_after(phase);
            end

            if (following != phase) following_cycle = 0;
            if (phase_length(following) == 0) following_cycle = 0;

            test_pipe <= reset_pipe[1] ? {test_pipe[0], test} : 2'b00;
            phase     <= following;
            cycle     <= following_cycle;
        end
    end

    // comparison
    int checks = 0;
    int failures = 0;
    int cycles_run = 0;
    logic checking = 1'b0;
    string scenario = "start";
    int samples_in [PHASES];
    int resets_in [PHASES];
    int clears_in [PHASES];

    function automatic string differing(input logic [5:0] seen, input logic [5:0] wanted);
        string list;
        list = "";
        for (int i = 0; i < 6; i++)
            if (seen[5 - i] !== wanted[5 - i])
                list = {list, list == "" ? "" : " ", output_name(i)};
        return list;
    endfunction

    task automatic note_failure(input string text);
        failures++;
        if (failures <= MAX_DETAILS)
            $display("FAIL %0d us, %s: %s", $time / 1000, scenario, text);
    endtask

    task automatic compare(input string moment);
        logic [5:0] seen, wanted;

        seen = {arst, clrd, tstep, selp, selt, ready};
        wanted = table_row(phase, cycle, clr);
        checks++;
        if (seen !== wanted)
            note_failure($sformatf("%s in %s cycle %0d, outputs %b against %b (%s)",
                                   moment, phase_name(phase), cycle, seen, wanted,
                                   differing(seen, wanted)));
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
            samples_in[phase]++;
            compare("sample");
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

    task automatic reach(input phase_t target, input int position);
        int waited;
        waited = 0;
        while (!(phase == target && cycle == position) && waited < MAX_WAIT) begin
            next_cycle();
            waited++;
        end
        if (waited == MAX_WAIT)
            note_failure($sformatf("bench never reached %s cycle %0d", phase_name(target), position));
    endtask

    task automatic return_to_idle();
        test = 1'b0;
        clr = 1'b0;
        reach(IDLE, 0);
        run_cycles(2);
    endtask

    // RST_N low for whole cycles, or for 3 us with zero
    task automatic pulse_reset(input int width);
        resets_in[phase]++;
        rst_n = 1'b0;
        #1000 compare("reset asserted");
        if (width == 0) begin
            #2000 rst_n = 1'b1;
            #1000 compare("reset released");
        end else begin
            next_cycle();
            run_cycles(width - 1);
            rst_n = 1'b1;
            #1000 compare("reset released");
        end
    endtask

    // CLR high from a drive point to 1 us after the cycle's sample
    task automatic pulse_clear();
        clears_in[phase]++;
        clr = 1'b1;
        #1000 compare("clr raised");
        #(SAMPLE_DELAY - DRIVE_DELAY) clr = 1'b0;
        #1000 compare("clr dropped");
    endtask

    // the states of a full self-test, one per cycle from the drive point that raises TEST
    int profile_phase [$];
    int profile_cycle [$];

    // scenarios
    task automatic full_self_test();
        begin_scenario("full self-test");
        profile_phase.delete();
        profile_cycle.delete();
        test = 1'b1;
        while (!(phase == DONE && cycle == 0) && profile_phase.size() < MAX_WAIT) begin
            profile_phase.push_back(phase);
            profile_cycle.push_back(cycle);
            next_cycle();
        end
        repeat (DONE_HOLD) begin
            profile_phase.push_back(phase);
            profile_cycle.push_back(cycle);
            next_cycle();
        end
        test = 1'b0;
        reach(EXIT, 0);
        reach(IDLE, 0);
        run_cycles(3);
    endtask

    // TEST falls two cycles before the synchronised TEST reaches the state
    task automatic test_dropped_in(input phase_t target);
        int hits;
        begin_scenario($sformatf("TEST dropped in %s", phase_name(target)));
        hits = 0;
        for (int index = 2; index < profile_phase.size(); index++) begin
            if (profile_phase[index] == target) begin
                hits++;
                test = 1'b1;
                run_cycles(index - 2);
                test = 1'b0;
                run_cycles(2);
                if (phase != target || cycle != profile_cycle[index])
                    note_failure($sformatf("bench expected the drop seen in %s cycle %0d, model in %s cycle %0d",
                                           phase_name(target), profile_cycle[index], phase_name(phase), cycle));
                reach(EXIT, 0);
                return_to_idle();
            end
        end
        if (hits == 0) note_failure("bench found no cycle of the state in the self-test profile");
    endtask

    task automatic reset_in(input phase_t target, input int position, input int width, input logic keep_test);
        case (target)
            IDLE: ;
            EXIT: begin
                test = 1'b1;
                reach(STEP, 0);
                test = 1'b0;
            end
            HELD: pulse_reset(2);
            default: test = 1'b1;
        endcase

        if (target == HELD) begin
            if (position > 0) run_cycles(position);
        end else begin
            reach(target, position);
        end

        if (!keep_test) test = 1'b0;
        pulse_reset(width);
        reach(IDLE, 0);
        if (test) begin
            reach(CLEAR, 0);
            run_cycles(12);
        end
        return_to_idle();
    endtask

    task automatic reset_in_every_cycle(input phase_t target);
        int positions;
        begin_scenario($sformatf("RST_N asserted in %s", phase_name(target)));
        positions = phase_length(target) > 0 ? phase_length(target) : 3;
        for (int position = 0; position < positions; position++) begin
            reset_in(target, target == IDLE || target == DONE ? 0 : position, position % 3, 1'b1);
            reset_in(target, target == IDLE || target == DONE ? 0 : position, (position + 1) % 3, 1'b0);
        end
    endtask

    // The EXIT that follows a reset, as against one after TEST falls.
    task automatic reset_in_reset_exit();
        begin_scenario("RST_N asserted in the EXIT after a reset");
        for (int position = 0; position < phase_length(EXIT); position++) begin
            pulse_reset(1);
            reach(EXIT, position);
            pulse_reset(position % 3);
            return_to_idle();
        end
    endtask

    task automatic clear_in_idle();
        begin_scenario("CLR pulsed in IDLE");
        reach(IDLE, 0);
        repeat (3) begin
            pulse_clear();
            next_cycle();
        end

        begin_scenario("CLR held in IDLE");
        clr = 1'b1;
        #1000 compare("clr raised");
        run_cycles(3);
        #500 clr = 1'b0;
        #1000 compare("clr dropped");
        next_cycle();
    endtask

    // CLR pulsed once a cycle through a self-test, its EXIT and a reset
    task automatic clear_outside_idle();
        phase_t last;
        last = IDLE;
        test = 1'b1;
        reach(CLEAR, 0);
        while (phase != DONE) begin
            if (phase != last) begin
                begin_scenario($sformatf("CLR pulsed in %s", phase_name(phase)));
                last = phase;
            end
            pulse_clear();
            next_cycle();
        end

        begin_scenario("CLR pulsed in DONE");
        repeat (DONE_HOLD) begin
            pulse_clear();
            next_cycle();
        end
        test = 1'b0;
        reach(EXIT, 0);

        begin_scenario("CLR pulsed in EXIT");
        while (phase == EXIT) begin
            pulse_clear();
            next_cycle();
        end

        begin_scenario("CLR pulsed in HELD");
        rst_n = 1'b0;
        #1000 compare("reset asserted");
        next_cycle();
        rst_n = 1'b1;
        next_cycle();
        while (phase == HELD) begin
            pulse_clear();
            next_cycle();
        end
        return_to_idle();

        begin_scenario("CLR held through a self-test");
        clr = 1'b1;
        test = 1'b1;
        reach(DONE, 0);
        run_cycles(2);
        test = 1'b0;
        reach(IDLE, 0);
        run_cycles(2);
        return_to_idle();
    endtask

    task automatic test_raised_in_exit();
        for (int position = 0; position < phase_length(EXIT); position++) begin
            begin_scenario($sformatf("TEST raised again in EXIT cycle %0d", position));
            test = 1'b1;
            reach(DONE, 0);
            run_cycles(2);
            test = 1'b0;
            reach(EXIT, position);
            test = 1'b1;
            reach(IDLE, 0);
            reach(CLEAR, 0);
            run_cycles(3);
            return_to_idle();
        end

        // TEST low for one cycle reaches the sequencer after EXIT has begun
        begin_scenario("TEST low for one cycle in DONE");
        test = 1'b1;
        reach(DONE, 0);
        test = 1'b0;
        next_cycle();
        test = 1'b1;
        reach(EXIT, 0);
        reach(CLEAR, 0);
        run_cycles(2);
        return_to_idle();

        begin_scenario("TEST high for one cycle");
        test = 1'b1;
        next_cycle();
        test = 1'b0;
        reach(CLEAR, 0);
        reach(EXIT, 0);
        return_to_idle();
    endtask

    // Fixed seed, so every run drives the same sequence.
    task automatic random_inputs();
        int seed;
        int draw;
        begin_scenario("random TEST, CLR and RST_N, seed 20240611");
        seed = 20240611;
        repeat (RANDOM_CYCLES) begin
            draw = $unsigned($random(seed)) % 1000;
            if (draw < 30) test = !test;
            else if (draw < 33) pulse_reset(draw - 30);
            else if (draw < 200) clr = !clr;
            next_cycle();
        end
        return_to_idle();
    endtask

    // coverage of the scenarios themselves
    task automatic require(input int count, input string what);
        if (count == 0) note_failure($sformatf("bench never %s", what));
    endtask

    initial begin
        #1000 rst_n = 1'b0;
        checking = 1'b1;
        run_cycles(2);
        rst_n = 1'b1;
        return_to_idle();

        full_self_test();
        for (int p = CLEAR; p <= DONE; p++)
            test_dropped_in(phase_t'(p));
        for (int p = HELD; p <= EXIT; p++)
            reset_in_every_cycle(phase_t'(p));
        reset_in_reset_exit();
        clear_in_idle();
        clear_outside_idle();
        test_raised_in_exit();
        random_inputs();

        scenario = "coverage";
        for (int p = HELD; p <= EXIT; p++) begin
            require(samples_in[p], $sformatf("sampled %s", phase_name(phase_t'(p))));
            require(resets_in[p], $sformatf("asserted RST_N in %s", phase_name(phase_t'(p))));
            require(clears_in[p], $sformatf("pulsed CLR in %s", phase_name(phase_t'(p))));
            if (p >= CLEAR && p <= DONE)
                require(exits_from[p], $sformatf("dropped TEST in %s", phase_name(phase_t'(p))));
        end

        $display("checks: %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
