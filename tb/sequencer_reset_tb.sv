`timescale 1ns/1ps

// Reset test of weapex_logic: no output X or Z from the first RST_N assertion on

module sequencer_reset_tb;

    `include "sequencer_harness.svh"

    // unknown_outputs counts output bits, so one sample can add up to 24.
    int samples = 0;
    int unknown_outputs = 0;
    logic checking = 1'b0;

    task automatic note_unknown(input string name, input logic value, input string moment);
        if (value !== 1'b0 && value !== 1'b1) begin
            unknown_outputs++;
            if (unknown_outputs <= MAX_DETAILS)
                $display("unknown: %s is %b at %0d us, %s", name, value, $time / 1000, moment);
        end
    endtask

    task automatic check_known(input string moment);
        logic [5:0] seen;

        seen = {arst, clrd, tstep, selp, selt, ready};
        samples++;
        for (int i = 0; i < 6; i++)
            note_unknown(output_name(i), seen[5 - i], moment);
        note_unknown("track", track, moment);
        note_unknown("comparator_clock", comparator_clock, moment);
        for (int i = 0; i < 8; i++) begin
            note_unknown($sformatf("code_d[%0d]", i), code_d[i], moment);
            note_unknown($sformatf("code_t[%0d]", i), code_t[i], moment);
        end
    endtask

    // comparator decisions that move both trackers
    always @(negedge clk) above = !above;

    always begin
        @(posedge clk);
        #SAMPLE_DELAY;
        if (checking) check_known("sample");
    end

    task automatic run_cycles(input int count);
        repeat (count) begin
            @(posedge clk);
            #DRIVE_DELAY;
        end
    endtask

    // The first assertion comes before any clock edge, so only the
    // asynchronous paths can have set the outputs.
    initial begin
        #1000 rst_n = 1'b0;
        checking = 1'b1;
        #1000 check_known("first reset asserted");
        run_cycles(3);
        rst_n = 1'b1;
        run_cycles(10);

        // self-test with CLR in and out of IDLE
        clr = 1'b1;
        #1000 check_known("clr raised in idle");
        run_cycles(1);
        clr = 1'b0;
        test = 1'b1;
        run_cycles(20);
        clr = 1'b1;
        run_cycles(2);
        clr = 1'b0;
        run_cycles(40);
        test = 1'b0;
        run_cycles(2);
        test = 1'b1;
        run_cycles(30);

        // adaptive threshold tracking, then dropped and raised again
        adapt = 1'b1;
        run_cycles(40);
        adapt = 1'b0;
        run_cycles(5);
        adapt = 1'b1;
        run_cycles(20);

        // second reset in the middle of a sequence, TEST and ADAPT still high
        rst_n = 1'b0;
        #1000 check_known("second reset asserted");
        run_cycles(2);
        rst_n = 1'b1;
        run_cycles(30);
        test = 1'b0;
        adapt = 1'b0;
        run_cycles(10);

        $display("samples: %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
