`timescale 1ps / 1ps

// Lock and false-lock detector. While the sequencer tracks, a lock needs LOCK_CYCLES
// cycles in a row with abs(a2) at or below LOCK_LIMIT and taps 2, 3, 5, 6 reading
// 0, 0, 1, 1, and the pattern keeps being checked after lock. It asks the sequencer
// for a new search on a wrong pattern, on the fine code and the DAC both held at an end,
// or when tracking finds no lock in time. Hold freezes every count.
module cacsam_lock_detect #(
    parameter int unsigned LOCK_CYCLES    = 32,
    parameter int unsigned LOCK_LIMIT     = 96,
    parameter int unsigned WRONG_CYCLES   = 4,
    parameter int unsigned END_CYCLES     = 64,
    parameter int unsigned LOCK_TIMEOUT   = 1024,
    parameter int unsigned DAC_CEILING    = 1022
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              track,
    input  logic              freeze,
    input  logic signed [9:0] a2,
    input  logic        [8:1] snap,
    input  logic        [9:0] trk,
    input  logic        [6:0] fine,
    output logic              locked,
    output logic              wrong_pattern,
    output logic              end_stop,
    output logic              lock_timeout
);

    logic [8:0]  magnitude;
    logic        quiet;
    logic        pattern_ok;
    logic        at_end;
    logic [5:0]  count;
    logic [3:0]  wrong_count;
    logic [6:0]  end_count;
    logic [10:0] timer;

    assign magnitude = a2[9] ? 9'(-a2) : 9'(a2);
    assign quiet = 32'(magnitude) <= LOCK_LIMIT;
    assign pattern_ok = !snap[2] && !snap[3] && snap[5] && snap[6];
    assign at_end = (fine == 7'd0 && trk == 10'd0) || (fine == 7'd127 && 32'(trk) >= DAC_CEILING);

    // A sampler close to its flip point can read one bit wrong now and then, and the
    // bang-bang dither keeps some taps near theirs. WRONG_CYCLES wrong snapshots in a
    // row are taken as a wrong pattern, which a harmonic lock gives every cycle.
    assign wrong_pattern = track && !pattern_ok && 32'(wrong_count) + 1 >= WRONG_CYCLES;
    assign end_stop = track && at_end && 32'(end_count) + 1 >= END_CYCLES;
    assign lock_timeout = track && !locked && 32'(timer) + 1 >= LOCK_TIMEOUT;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count       <= '0;
            locked      <= 1'b0;
            wrong_count <= '0;
            end_count   <= '0;
            timer       <= '0;
        end else if (track) begin
            if (!pattern_ok && !locked) count <= '0;
            else if (!quiet) count <= '0;
            else if (32'(count) + 1 >= LOCK_CYCLES) locked <= 1'b1;
            else count <= count + 6'd1;

            wrong_count <= pattern_ok ? '0 : wrong_count + 4'(!wrong_pattern);
            end_count <= at_end ? end_count + 7'(!end_stop) : '0;
            timer <= locked ? '0 : timer + 11'(!lock_timeout);
        end else if (!freeze) begin
            count       <= '0;
            locked      <= 1'b0;
            wrong_count <= '0;
            end_count   <= '0;
            timer       <= '0;
        end
    end

    // taps 1, 4, 7 and 8 are for the band search
    logic unused;
    assign unused = ^{snap[1], snap[4], snap[7], snap[8]};

endmodule
