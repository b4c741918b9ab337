`timescale 1ps / 1ps

// Lock flag: a quiet ALGC and the right sampler pattern for LOCK_CYCLES cycles
module cacsam_lock_detect #(
    parameter int unsigned LOCK_CYCLES   = 32,
    parameter int unsigned LOCK_LIMIT    = 96,
    parameter bit          CHECK_PATTERN = 1'b1
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              run,
    input  logic signed [9:0] a2,
    input  logic        [8:1] snap,
    output logic              locked
);

    logic [8:0] magnitude;
    logic       quiet;
    logic       pattern_ok;
    logic [5:0] count;

    assign magnitude = a2[9] ? 9'(-a2) : 9'(a2);
    assign quiet = 32'(magnitude) <= LOCK_LIMIT;

    // taps 2, 3, 5, 6 read 0, 0, 1, 1 on the ref edge in lock
    assign pattern_ok = !CHECK_PATTERN || (!snap[2] && !snap[3] && snap[5] && snap[6]);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count  <= '0;
            locked <= 1'b0;
        end else if (!run || !pattern_ok) begin
            count  <= '0;
            locked <= 1'b0;
        end else if (!quiet) begin
            count <= '0;
        end else if (32'(count) + 1 >= LOCK_CYCLES) begin
            locked <= 1'b1;
        end else begin
            count <= count + 6'd1;
        end
    end

    // taps 1, 4, 7 and 8 are for the band search
    logic unused;
    assign unused = ^{snap[1], snap[4], snap[7], snap[8]};

endmodule
