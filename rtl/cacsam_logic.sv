`timescale 1ps / 1ps

// Logic of the DLL. The loop runs on clk_logic: the sequencer starts it from minimum
// delay and places the tracking element, the loop filter turns retimed decisions into
// the fine code, the tracking DAC follows the fine code's drift, and the lock detector
// opens the outputs or asks for a new search. The registers and the reference monitor
// run on clk_hk. A loss of reference gates the outputs from clk_hk directly because
// clk_logic stops with the reference. A long loss, or a loss before clk_logic has ever
// answered since the reset, clears the codes from clk_hk too.
module cacsam_logic #(
    parameter int unsigned THRESHOLD_KI2   = 244,
    parameter int unsigned THRESHOLD_KI1   = 232,
    parameter int unsigned THRESHOLD_KI1_2 = 208,
    parameter int unsigned THRESHOLD_KI1_4 = 160,
    parameter int unsigned THRESHOLD_KI1_8 = 96,
    parameter int unsigned LOCK_CYCLES     = 32,
    parameter int unsigned LOCK_LIMIT      = 96,
    parameter int unsigned WRONG_CYCLES    = 4,
    parameter int unsigned END_CYCLES      = 64,
    parameter int unsigned LOCK_TIMEOUT    = 1024,
    parameter int unsigned SEARCH_WAIT     = 8,
    parameter int unsigned CLIMB_STEP      = 4,
    parameter int unsigned STEP_BACK       = 2,
    parameter int unsigned RETRY_CYCLES    = 1024,
    parameter int unsigned DAC_CEILING     = 1022,
    parameter int unsigned PLACE_TARGET    = 896,
    parameter int unsigned PLACE_STEP      = 64,
    parameter int unsigned PLACE_WAIT      = 16,
    parameter int unsigned TRACK_CYCLES    = 8,
    // Three of the DAC's slow time constants at ss (52 ns on the DAC bench) are 156 ns, or 86
    // cycles of clk_logic at 2.2 GHz, and 100 is the next round number.
    parameter int unsigned SETTLE_CYCLES   = 100,
    parameter int unsigned COARSE_SLEW     = 2,
    parameter int unsigned LOSS_CLEAR      = 256
) (
    input  logic        clk_logic,
    input  logic        clk_hk,
    input  logic        rst_n,
    input  logic        early,
    input  logic        late,
    input  logic [8:1]  snap,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,
    output logic [5:0]  coarse,
    output logic [7:1]  m,
    output logic [15:1] u,
    output logic [8:1]  oe,
    output logic [9:0]  trk,
    output logic        trk_fast,
    output logic        locked
);

    logic              reset_logic_n;
    logic              reset_hk_n;
    logic              lost_hk;
    logic              lost_logic;
    logic              clear_codes;
    logic              codes_cleared;

    logic              enable;
    logic              hold;
    logic              bypass;
    logic              preset_enable;
    logic              restart;
    logic        [5:0] manual_coarse;
    logic        [6:0] manual_fine;
    logic        [9:0] manual_trk;
    logic        [5:0] preset_coarse;
    logic        [6:0] preset_fine;
    logic        [9:0] preset_trk;
    logic        [7:0] oe_mask;

    logic        [3:0] state;
    logic        [8:1] oe_logic;
    logic              run;
    logic              clear;
    logic              load;
    logic              seek;
    logic        [6:0] target;
    logic              early_kept;
    logic              late_kept;
    logic              track;
    logic              freeze;
    logic        [6:0] events;
    logic        [6:0] fine;
    logic        [6:0] fine_next;
    logic signed [9:0] a2;
    logic        [2:0] ki_index;
    logic              locked_logic;
    logic              wrong_pattern;
    logic              end_stop;
    logic              lock_timeout;
    logic              too_fast_status;
    logic              too_slow_status;
    logic              band_found;

    cacsam_reset_sync logic_reset_sync (
        .clk    (clk_logic),
        .rst_n  (rst_n),
        .reset_n(reset_logic_n)
    );

    cacsam_reset_sync hk_reset_sync (
        .clk    (clk_hk),
        .rst_n  (rst_n),
        .reset_n(reset_hk_n)
    );

    cacsam_ref_monitor #(
        .LOSS_CLEAR(LOSS_CLEAR)
    ) monitor (
        .clk_hk       (clk_hk),
        .reset_hk_n   (reset_hk_n),
        .clk_logic    (clk_logic),
        .reset_logic_n(reset_logic_n),
        .lost_hk      (lost_hk),
        .lost_logic   (lost_logic),
        .clear_codes  (clear_codes),
        .codes_cleared(codes_cleared)
    );

    cacsam_regs regs (
        .clk_hk        (clk_hk),
        .reset_hk_n    (reset_hk_n),
        .clk_logic     (clk_logic),
        .reset_logic_n (reset_logic_n),
        .psel          (psel),
        .penable       (penable),
        .pwrite        (pwrite),
        .paddr         (paddr),
        .pwdata        (pwdata),
        .prdata        (prdata),
        .pready        (pready),
        .pslverr       (pslverr),
        .reference_lost(lost_hk),
        .enable        (enable),
        .hold          (hold),
        .bypass        (bypass),
        .preset_enable (preset_enable),
        .restart       (restart),
        .manual_coarse (manual_coarse),
        .manual_fine   (manual_fine),
        .manual_trk    (manual_trk),
        .preset_coarse (preset_coarse),
        .preset_fine   (preset_fine),
        .preset_trk    (preset_trk),
        .oe_mask       (oe_mask),
        .locked        (locked_logic),
        .too_fast      (too_fast_status),
        .too_slow      (too_slow_status),
        .outputs_open  (|oe_logic),
        .state         (state),
        .coarse        (coarse),
        .fine          (fine),
        .trk           (trk),
        .events        (events)
    );

    cacsam_sequencer #(
        .SEARCH_WAIT  (SEARCH_WAIT),
        .CLIMB_STEP   (CLIMB_STEP),
        .STEP_BACK    (STEP_BACK),
        .RETRY_CYCLES (RETRY_CYCLES),
        .DAC_CEILING  (DAC_CEILING),
        .PLACE_TARGET (PLACE_TARGET),
        .PLACE_STEP   (PLACE_STEP),
        .PLACE_WAIT   (PLACE_WAIT),
        .TRACK_CYCLES (TRACK_CYCLES),
        .SETTLE_CYCLES(SETTLE_CYCLES),
        .COARSE_SLEW  (COARSE_SLEW)
    ) sequencer (
        .clk           (clk_logic),
        .rst_n         (reset_logic_n),
        .clear_codes   (clear_codes),
        .codes_cleared (codes_cleared),
        .enable        (enable),
        .hold          (hold),
        .bypass        (bypass),
        .preset_enable (preset_enable),
        .restart       (restart),
        .manual_coarse (manual_coarse),
        .manual_fine   (manual_fine),
        .manual_trk    (manual_trk),
        .preset_coarse (preset_coarse),
        .preset_fine   (preset_fine),
        .preset_trk    (preset_trk),
        .oe_mask       (oe_mask),
        .reference_lost(lost_logic),
        .early         (early),
        .late          (late),
        .snap          (snap),
        .fine          (fine),
        .locked        (locked_logic),
        .wrong_pattern (wrong_pattern),
        .end_stop      (end_stop),
        .lock_timeout  (lock_timeout),
        .state         (state),
        .coarse        (coarse),
        .trk           (trk),
        .trk_fast      (trk_fast),
        .oe            (oe_logic),
        .run           (run),
        .clear         (clear),
        .load          (load),
        .seek          (seek),
        .target        (target),
        .early_kept    (early_kept),
        .late_kept     (late_kept),
        .track         (track),
        .freeze        (freeze),
        .events        (events)
    );

    // A flag that the retimer sets after one clk_logic edge changes the accumulator,
    // the fine code and the m/u lines at the next edge, one cycle later.
    cacsam_loop_filter #(
        .THRESHOLD_KI2  (THRESHOLD_KI2),
        .THRESHOLD_KI1  (THRESHOLD_KI1),
        .THRESHOLD_KI1_2(THRESHOLD_KI1_2),
        .THRESHOLD_KI1_4(THRESHOLD_KI1_4),
        .THRESHOLD_KI1_8(THRESHOLD_KI1_8)
    ) filter (
        .clk        (clk_logic),
        .rst_n      (reset_logic_n),
        .clear_codes(clear_codes),
        .run        (run),
        .clear      (clear),
        .load       (load),
        .seek       (seek),
        .load_fine  (target),
        .slew       (|oe_logic),
        .early      (early_kept),
        .late       (late_kept),
        .fine       (fine),
        .fine_next  (fine_next),
        .a2         (a2),
        .ki_index   (ki_index)
    );

    cacsam_therm therm (
        .clk        (clk_logic),
        .clear_codes(clear_codes),
        .fine       (fine_next),
        .m          (m),
        .u          (u)
    );

    cacsam_lock_detect #(
        .LOCK_CYCLES (LOCK_CYCLES),
        .LOCK_LIMIT  (LOCK_LIMIT),
        .WRONG_CYCLES(WRONG_CYCLES),
        .END_CYCLES  (END_CYCLES),
        .LOCK_TIMEOUT(LOCK_TIMEOUT),
        .DAC_CEILING (DAC_CEILING)
    ) lock_detect (
        .clk          (clk_logic),
        .rst_n        (reset_logic_n),
        .track        (track),
        .freeze       (freeze),
        .a2           (a2),
        .snap         (snap),
        .trk          (trk),
        .fine         (fine),
        .locked       (locked_logic),
        .wrong_pattern(wrong_pattern),
        .end_stop     (end_stop),
        .lock_timeout (lock_timeout)
    );

    // out-of-range status
    localparam logic [3:0] HOLD     = 4'd6;
    localparam logic [3:0] BYPASS   = 4'd7;
    localparam logic [3:0] DISABLED = 4'd9;
    localparam logic [3:0] PLACE    = 4'd10;

    // The sequencer leaves too_fast and too_slow for a new search every RETRY_CYCLES, so the
    // status bits are kept here instead of read from the state. They hold through the retries
    // and clear once a placement ends in tracking, on lock, on restart, hold, bypass or disable.
    assign band_found = clear && state == PLACE;

    always_ff @(posedge clk_logic or negedge reset_logic_n) begin
        if (!reset_logic_n) begin
            too_fast_status <= 1'b0;
            too_slow_status <= 1'b0;
        end else if (events[4] || events[5]) begin
            too_fast_status <= events[4];
            too_slow_status <= events[5];
        end else if (band_found || locked_logic || restart
                     || state == HOLD || state == BYPASS || state == DISABLED) begin
            too_fast_status <= 1'b0;
            too_slow_status <= 1'b0;
        end
    end

    // Both pins are gated from clk_hk as well, since clk_logic cannot close them once
    // the reference has stopped.
    assign oe = oe_logic & ~{8{lost_hk}};
    assign locked = locked_logic && !lost_hk;

    logic unused;
    assign unused = ^ki_index;

endmodule
