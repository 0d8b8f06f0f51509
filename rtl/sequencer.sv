`timescale 1ns/1ps

// Test sequencer for the Weapex front end. When the synchronised TEST rises
// we reset the amplifier and clear both holds, step the test reference onto
// Ct, route PEAK and then TROUGH to TOUT, and raise READY until TEST falls.
// Every way out of a sequence, including TEST falling early and reset, passes
// through EXIT, which clears both holds for four cycles before IDLE and holds
// the amplifier in reset for the first two, while the test step returns.

module sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic test,
    input  logic clr,
    output logic arst,
    output logic clrd,
    output logic tstep,
    output logic selp,
    output logic selt,
    output logic ready
);

    typedef enum logic [3:0] {
        IDLE,
        CLEAR,
        SETTLE,
        STEP,
        READ_PEAK,
        GAP,
        READ_TROUGH,
        DONE,
        EXIT
    } state_t;

    localparam logic [3:0] CLEAR_CYCLES       = 4'd4;
    localparam logic [3:0] CLEAR_ARST_CYCLES  = 4'd2;
    localparam logic [3:0] SETTLE_CYCLES      = 4'd10;
    localparam logic [3:0] STEP_CYCLES        = 4'd10;
    localparam logic [3:0] READ_PEAK_CYCLES   = 4'd10;
    localparam logic [3:0] GAP_CYCLES         = 4'd1;
    localparam logic [3:0] READ_TROUGH_CYCLES = 4'd10;
    localparam logic [3:0] EXIT_CYCLES        = 4'd4;
    localparam logic [3:0] EXIT_ARST_CYCLES   = 4'd2;

    // reset synchroniser
    // RST_N asserts at once and releases on a clock edge, so no flop below
    // sees its release near an edge.
    logic reset_n, test_sync;

    synchroniser reset_sync (.clk, .clear_n(rst_n), .d(1'b1), .q(reset_n));

    // TEST synchroniser
    synchroniser test_sync_flops (.clk, .clear_n(reset_n), .d(test), .q(test_sync));

    // next state
    // remaining counts the cycles left in the state after the current one.
    state_t     state, next_state;
    logic [3:0] remaining, next_remaining;

    function automatic logic [3:0] last_cycle(input state_t target);
        case (target)
            CLEAR:       last_cycle = CLEAR_CYCLES - 4'd1;
            SETTLE:      last_cycle = SETTLE_CYCLES - 4'd1;
            STEP:        last_cycle = STEP_CYCLES - 4'd1;
            READ_PEAK:   last_cycle = READ_PEAK_CYCLES - 4'd1;
            GAP:         last_cycle = GAP_CYCLES - 4'd1;
            READ_TROUGH: last_cycle = READ_TROUGH_CYCLES - 4'd1;
            EXIT:        last_cycle = EXIT_CYCLES - 4'd1;
            default:     last_cycle = 4'd0;
        endcase
    endfunction

    always_comb begin
        next_state = state;

        case (state)
            IDLE:        if (test_sync) next_state = CLEAR;
            CLEAR:       if (remaining == 4'd0) next_state = SETTLE;
            SETTLE:      if (remaining == 4'd0) next_state = STEP;
            STEP:        if (remaining == 4'd0) next_state = READ_PEAK;
            READ_PEAK:   if (remaining == 4'd0) next_state = GAP;
            GAP:         if (remaining == 4'd0) next_state = READ_TROUGH;
            READ_TROUGH: if (remaining == 4'd0) next_state = DONE;
            DONE:        next_state = DONE;
            EXIT:        if (remaining == 4'd0) next_state = IDLE;
            default:     next_state = EXIT;
        endcase

        if (!test_sync && state != IDLE && state != EXIT)
            next_state = EXIT;

        if (next_state != state)
            next_remaining = last_cycle(next_state);
        else if (remaining != 4'd0)
            next_remaining = remaining - 4'd1;
        else
            next_remaining = 4'd0;
    end

    // state and registered outputs
    // Reset loads one cycle more than EXIT's length, so EXIT still has its
    // four cycles after the release edge.
    logic amp_reset, clear_hold, idle;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state      <= EXIT;
            remaining  <= EXIT_CYCLES;
            amp_reset  <= 1'b1;
            clear_hold <= 1'b1;
            idle       <= 1'b0;
            tstep      <= 1'b0;
            selp       <= 1'b0;
            selt       <= 1'b0;
            ready      <= 1'b0;
        end else begin
            state      <= next_state;
            remaining  <= next_remaining;
            amp_reset  <= (next_state == CLEAR
                           && next_remaining >= CLEAR_CYCLES - CLEAR_ARST_CYCLES)
                          || (next_state == EXIT
                           && next_remaining >= EXIT_CYCLES - EXIT_ARST_CYCLES);
            clear_hold <= next_state == CLEAR || next_state == EXIT;
            idle       <= next_state == IDLE;
            // The step returns on entry to EXIT, under ARST, so it never reaches AOUT.
            tstep      <= next_state == STEP || next_state == READ_PEAK
                          || next_state == GAP || next_state == READ_TROUGH
                          || next_state == DONE;
            selp       <= next_state == CLEAR || next_state == SETTLE
                          || next_state == STEP || next_state == READ_PEAK;
            selt       <= next_state == READ_TROUGH || next_state == DONE;
            ready      <= next_state == DONE;
        end
    end

    // output gating
    // RST_N also reaches ARST and CLRD directly, so the amplifier and the
    // holds are reset before the first clock edge. CLR passes straight to
    // CLRD in IDLE only, so the accelerator's clear waits for no clock.
    assign arst = amp_reset | !rst_n;
    assign clrd = clear_hold | (idle & clr) | !rst_n;

endmodule


// two-flop synchroniser with an asynchronous clear
module synchroniser (
    input  logic clk,
    input  logic clear_n,
    input  logic d,
    output logic q
);

    logic meta;

    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            meta <= 1'b0;
            q    <= 1'b0;
        end else begin
            meta <= d;
            q    <= meta;
        end
    end

endmodule
