`timescale 1ps / 1ps

// Adaptive loop-gain controller and fine-code integrator of the DLL. Each logic
// cycle the retimed early/late flags give e in {-1, 0, +1}, which feeds two cascaded
// leaky integrators (a1 += (e - a1)/4, a2 += (a1 - a2)/8) and, scaled by a gain KI
// picked from abs(a2), a saturating accumulator whose integer part is the fine code.
// KI is up to 2 codes a decision while decisions keep one sign and halves at each
// threshold down to 1/16 once they alternate. The applied code follows the
// accumulator in the same cycle, directly while the outputs are gated and by one step
// a cycle otherwise, so a decision reaches the fine code one edge after it arrives.
// The sequencer can clear the ALGC, load a code, or make the code seek a target one
// step a cycle. A long loss of the reference clears the code to 0 asynchronously.
module cacsam_loop_filter #(
    // abs(a2) thresholds in units of 1/256, for KI = 2, 1, 1/2, 1/4 and 1/8
    parameter int unsigned THRESHOLD_KI2   = 244,
    parameter int unsigned THRESHOLD_KI1   = 232,
    parameter int unsigned THRESHOLD_KI1_2 = 208,
    parameter int unsigned THRESHOLD_KI1_4 = 160,
    parameter int unsigned THRESHOLD_KI1_8 = 96
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              clear_codes,
    input  logic              run,
    input  logic              clear,
    input  logic              load,
    input  logic              seek,
    input  logic        [6:0] load_fine,
    input  logic              slew,
    input  logic              early,
    input  logic              late,
    output logic        [6:0] fine,
    output logic        [6:0] fine_next,
    output logic signed [9:0] a2,
    output logic        [2:0] ki_index
);

    localparam int FRACTION = 6;

    logic signed [9:0]  a1;
    logic signed [10:0] target;
    logic signed [10:0] a1_delta;
    logic signed [10:0] a2_delta;
    logic signed [9:0]  a2_next;
    logic        [8:0]  magnitude;
    logic        [2:0]  ki_next;
    logic               against;
    logic        [7:0]  step;
    logic        [12:0] accumulator;
    logic signed [14:0] sum;
    logic        [12:0] accumulator_next;
    logic        [12:0] sum_low;
    logic        [6:0]  integer_part;

    // decision to e, scaled to 1.0 = 256
    always_comb begin
        if (early && !late) target = 11'sd256;
        else if (late && !early) target = -11'sd256;
        else target = 11'sd0;
    end

    // leaky integrators, floor division by shift
    assign a1_delta = (target - 11'(a1)) >>> 2;
    assign a2_delta = (11'(a1) - 11'(a2)) >>> 3;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            a1 <= '0;
            a2 <= '0;
        end else if (clear) begin
            a1 <= '0;
            a2 <= '0;
        end else if (run) begin
            a1 <= 10'(11'(a1) + a1_delta);
            a2 <= a2_next;
        end
    end

    // Gain from abs(a2). The index is registered beside a2, from a2's next value,
    // to keep the comparators out of the path to the thermometer lines.
    assign a2_next = clear ? 10'sd0 : run ? 10'(11'(a2) + a2_delta) : a2;
    assign magnitude = a2_next[9] ? 9'(-a2_next) : 9'(a2_next);

    always_comb begin
        if (32'(magnitude) >= THRESHOLD_KI2) ki_next = 3'd0;
        else if (32'(magnitude) >= THRESHOLD_KI1) ki_next = 3'd1;
        else if (32'(magnitude) >= THRESHOLD_KI1_2) ki_next = 3'd2;
        else if (32'(magnitude) >= THRESHOLD_KI1_4) ki_next = 3'd3;
        else if (32'(magnitude) >= THRESHOLD_KI1_8) ki_next = 3'd4;
        else ki_next = 3'd5;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) ki_index <= 3'd5;
        else ki_index <= ki_next;
    end

    // A decision against the sign of a2 takes the lowest gain. Without this the
    // noiseless loop can settle into a cycle of long runs at low gain and short runs
    // at high gain, with abs(a2) held above the lock limit.
    assign against = (early && !late && a2 < 0) || (late && !early && a2 > 0);

    // 2 codes = 128 at six fraction bits
    assign step = against ? 8'd4 : 8'd128 >> ki_index;

    // saturating accumulator
    assign sum_low = sum[12:0];

    always_comb begin
        sum = 15'(accumulator);
        if (early && !late) sum = sum + 15'(step);
        else if (late && !early) sum = sum - 15'(step);
        if (sum < 0) accumulator_next = '0;
        else if (sum > 15'sd8191) accumulator_next = 13'd8191;
        else accumulator_next = sum_low;
    end

    // The preset lands with a zero fraction, so the first late decision lowers the
    // code at once while an early one needs 64 / step decisions to raise it.
    always_ff @(posedge clk or posedge clear_codes) begin
        if (clear_codes) accumulator <= '0;
        else if (load) accumulator <= {load_fine, {FRACTION{1'b0}}};
        else if (seek) accumulator <= {fine_next, {FRACTION{1'b0}}};
        else if (run) accumulator <= accumulator_next;
    end

    // applied code
    assign integer_part = accumulator_next[12:FRACTION];

    always_comb begin
        fine_next = fine;
        if (load) fine_next = load_fine;
        else if (seek) begin
            if (load_fine > fine) fine_next = fine + 7'd1;
            else if (load_fine < fine) fine_next = fine - 7'd1;
        end else if (run) begin
            if (!slew) fine_next = integer_part;
            else if (integer_part > fine) fine_next = fine + 7'd1;
            else if (integer_part < fine) fine_next = fine - 7'd1;
        end
    end

    always_ff @(posedge clk or posedge clear_codes) begin
        if (clear_codes) fine <= '0;
        else fine <= fine_next;
    end

endmodule
