`timescale 1ns/1ps

// Weapex logic: the test sequencer and the adaptive threshold on one clock

module weapex_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test,
    input  logic       clr,
    input  logic       adapt,
    input  logic       above,
    output logic       arst,
    output logic       clrd,
    output logic       tstep,
    output logic       selp,
    output logic       selt,
    output logic       ready,
    output logic       track,
    output logic [7:0] code_d,
    output logic [7:0] code_t,
    output logic       comparator_clock
);

    sequencer test_sequencer (.clk, .rst_n, .test, .clr, .arst, .clrd, .tstep, .selp, .selt, .ready);

    // reset and ADAPT synchronisers
    // The reset synchroniser is a twin of the sequencer's own, so both parts
    // leave reset on the same edge.
    logic reset_n;

    synchroniser reset_sync (.clk, .clear_n(rst_n), .d(1'b1), .q(reset_n));
    synchroniser adapt_sync (.clk, .clear_n(reset_n), .d(adapt), .q(track));

    // trackers and threshold
    adaptive_threshold threshold (.clk, .reset_n, .track, .above, .code_d, .code_t);

    // comparator clock
    // CLK reaches the clocked comparator only while tracking, so the analog side
    // is static in the fixed mode. The enable changes on the falling edge, while
    // CLK is low, so the gated clock never carries a short pulse.
    logic comparator_on;

    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n)
            comparator_on <= 1'b0;
        else
            comparator_on <= track;
    end

    assign comparator_clock = clk & comparator_on;

endmodule
