`timescale 1ps / 1ps

// Loop logic of the DLL on clk_logic. Retimed early/late decisions drive the ALGC
// and fine-code integrator, the fine code goes out as header thermometer lines, and
// the outputs open once the lock detector sees a quiet loop and the right sampler
// pattern. A reset gates the outputs at once but moves the codes to their presets
// only four cycles later, when every output gate has closed, and the first decision
// after a reset is dropped.
module cacsam_logic #(
    parameter int unsigned THRESHOLD_KI2   = 244,
    parameter int unsigned THRESHOLD_KI1   = 232,
    parameter int unsigned THRESHOLD_KI1_2 = 208,
    parameter int unsigned THRESHOLD_KI1_4 = 160,
    parameter int unsigned THRESHOLD_KI1_8 = 96,
    parameter int unsigned LOCK_CYCLES     = 32,
    parameter int unsigned LOCK_LIMIT      = 96,
    parameter bit          CHECK_PATTERN   = 1'b1
) (
    input  logic              clk_logic,
    input  logic              rst_n,
    input  logic              early,
    input  logic              late,
    input  logic        [8:1] snap,
    input  logic        [5:0] preset_coarse,
    input  logic        [6:0] preset_fine,
    output logic        [5:0] coarse,
    output logic        [6:0] fine,
    output logic        [7:1] m,
    output logic       [15:1] u,
    output logic        [8:1] oe,
    output logic              locked,
    output logic signed [9:0] a2,
    output logic        [2:0] ki_index
);

    logic [1:0] reset_sync;
    logic       reset_n;
    logic [3:0] closing;
    logic       gates_closed;
    logic       load;
    logic       running;
    logic       decision_seen;
    logic       early_kept;
    logic       late_kept;
    logic [6:0] fine_next;

    // asynchronous assert, synchronous release
    always_ff @(posedge clk_logic or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // This register has no reset because it must count clock edges while the reset
    // is held. Its first stage can see running fall at any time, which only shifts
    // the count by one cycle.
    always_ff @(posedge clk_logic) begin
        if (running) closing <= '0;
        else closing <= {closing[2:0], 1'b1};
    end

    assign gates_closed = closing[3];
    assign load = !running && gates_closed;

    always_ff @(posedge clk_logic or negedge reset_n) begin
        if (!reset_n) running <= 1'b0;
        else if (gates_closed) running <= 1'b1;
    end

    // drop the first decision after reset
    always_ff @(posedge clk_logic or negedge reset_n) begin
        if (!reset_n) decision_seen <= 1'b0;
        else if (running && (early || late)) decision_seen <= 1'b1;
    end

    assign early_kept = early && decision_seen;
    assign late_kept = late && decision_seen;

    // coarse code, moved only while gated
    always_ff @(posedge clk_logic) begin
        if (load) coarse <= preset_coarse;
    end

    // A flag that the retimer sets after one clk_logic edge changes the accumulator,
    // the fine code and the m/u lines at the next edge, one cycle later.
    cacsam_loop_filter #(
        .THRESHOLD_KI2  (THRESHOLD_KI2),
        .THRESHOLD_KI1  (THRESHOLD_KI1),
        .THRESHOLD_KI1_2(THRESHOLD_KI1_2),
        .THRESHOLD_KI1_4(THRESHOLD_KI1_4),
        .THRESHOLD_KI1_8(THRESHOLD_KI1_8)
    ) filter (
        .clk      (clk_logic),
        .rst_n    (reset_n),
        .run      (running),
        .load     (load),
        .load_fine(preset_fine),
        .slew     (|oe),
        .early    (early_kept),
        .late     (late_kept),
        .fine     (fine),
        .fine_next(fine_next),
        .a2       (a2),
        .ki_index (ki_index)
    );

    cacsam_therm therm (
        .clk (clk_logic),
        .fine(fine_next),
        .m   (m),
        .u   (u)
    );

    cacsam_lock_detect #(
        .LOCK_CYCLES  (LOCK_CYCLES),
        .LOCK_LIMIT   (LOCK_LIMIT),
        .CHECK_PATTERN(CHECK_PATTERN)
    ) lock_detect (
        .clk   (clk_logic),
        .rst_n (reset_n),
        .run   (running),
        .a2    (a2),
        .snap  (snap),
        .locked(locked)
    );

    // output enables
    always_ff @(posedge clk_logic or negedge reset_n) begin
        if (!reset_n) oe <= '0;
        else oe <= {8{locked}};
    end

endmodule
