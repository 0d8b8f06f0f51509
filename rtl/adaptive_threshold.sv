`timescale 1ns/1ps

// Adaptive threshold for the level detector, from two stochastic quantile
// trackers that share the clocked comparator. The DAC shows the median code and
// the anchor code on alternate cycles. The comparator decides at the end of each
// cycle, after V_D has had the whole cycle to settle, and that decision arrives one
// edge later, just as the same tracker's code goes back on V_D. The threshold code
// sits four and a half spreads (median less anchor) above the median, less most of
// the detector's upper hysteresis.

module adaptive_threshold (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       track,
    input  logic       above,
    output logic [7:0] code_d,
    output logic [7:0] code_t
);

    // Accumulators hold 8 integer and 9 fractional bits, and the code is the integer part.
    localparam int FRACTION_BITS = 9;
    localparam int WIDTH = 8 + FRACTION_BITS;

    localparam logic [7:0] MEDIAN_START = 8'd128;
    localparam logic [7:0] ANCHOR_START = 8'd103;

    localparam logic [WIDTH-1:0] FULL_SCALE = '1;
    localparam logic [WIDTH-1:0] MEDIAN_STEP = 1;
    localparam logic [WIDTH-1:0] ANCHOR_STEP_UP = 1;
    localparam logic [WIDTH-1:0] ANCHOR_STEP_DOWN = 5;

    // LVL rises about 10 codes (1 mV) above V_T. Taking 9 off T, not 10, keeps the
    // threshold inside its window of 3 to 6.5 rms under the comparators' mismatch.
    localparam logic signed [11:0] THRESHOLD_SHIFT = 12'sd9;

    // threshold code
    // Worked in 12 signed bits, so neither end wraps before the clamp.
    function automatic logic [7:0] threshold(input logic [7:0] median, input logic [7:0] anchor);
        logic signed [11:0] spread, level;

        spread = $signed({4'd0, median}) - $signed({4'd0, anchor});
        if (spread < 0) spread = 0;
        level = $signed({4'd0, median}) + (spread <<< 2) + (spread >>> 1) - THRESHOLD_SHIFT;
        if (level < 0) return 8'd0;
        if (level > 255) return 8'd255;
        return level[7:0];
    endfunction

    // next accumulators
    // ABOVE at an edge is the decision made at the edge before, against the code
    // shown in the cycle before that, so it belongs to the tracker shown next. The
    // decisions at a preset edge and at the edge after it were made against codes
    // left over from before, and are dropped.
    logic [WIDTH-1:0] median, anchor, next_median, next_anchor;
    logic anchor_shown, track_last, preset, stale;

    assign preset = track && !track_last;

    always_comb begin
        next_median = median;
        next_anchor = anchor;

        if (preset) begin
            next_median = {MEDIAN_START, {FRACTION_BITS{1'b0}}};
            next_anchor = {ANCHOR_START, {FRACTION_BITS{1'b0}}};
        end else if (track && !stale && anchor_shown) begin
            if (above)
                next_median = median == FULL_SCALE ? median : median + MEDIAN_STEP;
            else
                next_median = median == '0 ? median : median - MEDIAN_STEP;
        end else if (track && !stale) begin
            if (above)
                next_anchor = anchor == FULL_SCALE ? anchor : anchor + ANCHOR_STEP_UP;
            else
                next_anchor = anchor < ANCHOR_STEP_DOWN ? '0 : anchor - ANCHOR_STEP_DOWN;
        end
    end

    // registers
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            median       <= {MEDIAN_START, {FRACTION_BITS{1'b0}}};
            anchor       <= {ANCHOR_START, {FRACTION_BITS{1'b0}}};
            anchor_shown <= 1'b0;
            track_last   <= 1'b0;
            stale        <= 1'b1;
            code_d       <= MEDIAN_START;
            code_t       <= threshold(MEDIAN_START, ANCHOR_START);
        end else begin
            track_last <= track;
            if (track) begin
                median       <= next_median;
                anchor       <= next_anchor;
                stale        <= preset;
                anchor_shown <= preset ? 1'b0 : !anchor_shown;
                code_d       <= preset || anchor_shown ? next_median[WIDTH-1 -: 8]
                                                       : next_anchor[WIDTH-1 -: 8];
                code_t       <= threshold(next_median[WIDTH-1 -: 8], next_anchor[WIDTH-1 -: 8]);
            end
        end
    end

endmodule
