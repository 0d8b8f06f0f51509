`timescale 1ns/1ps

// Sequencer reset test: no output X or Z from the first RST_N assertion on

module sequencer_reset_tb;

    `include "sequencer_harness.svh"

    // unknown_outputs counts output bits, so one sample can add up to six.
    int samples = 0;
    int unknown_outputs = 0;
    logic checking = 1'b0;

    task automatic check_known(input string moment);
        logic [5:0] seen;

        seen = {arst, clrd, tstep, selp, selt, ready};
        samples++;
        for (int i = 0; i < 6; i++) begin
            if (seen[5 - i] !== 1'b0 && seen[5 - i] !== 1'b1) begin
                unknown_outputs++;
                if (unknown_outputs <= MAX_DETAILS)
                    $display("unknown: %s is %b at %0d us, %s", output_name(i), seen[5 - i], $time / 1000, moment);
            end
        end
    endtask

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

        // second reset in the middle of a sequence, TEST still high
        rst_n = 1'b0;
        #1000 check_known("second reset asserted");
        run_cycles(2);
        rst_n = 1'b1;
        run_cycles(30);
        test = 1'b0;
        run_cycles(10);

        $display("samples: %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
