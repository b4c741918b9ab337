`timescale 1ps / 1ps

// cacsam_logic as ngspice's d_cosim sees it, with preset codes and a start-up clock. The loop
// bench starts the whole IP at its lock point through this wrapper: the presets are the codes of
// the lock point and the outputs are held open, as in lock. The logic itself has no such switch.
module cacsam_cosim #(
    parameter int unsigned PRESET_COARSE = 0,
    parameter int unsigned PRESET_FINE   = 64,
    parameter int unsigned PRESET_TRK    = 0,
    // This wrapper loads a state for the bench. Boot edges run the logic's reset, the
    // PRESET and CONTROL writes over APB and the restart into tracking on a clock of our
    // own, for at least BOOT_EDGES edges and until the sequencer tracks from the presets,
    // so a short transistor run starts already tracking. With 0 the logic sees the
    // divider's clock and the reset pin from time zero.
    // The boot also skips most of SETTLE's wait after the fast path's release, because the
    // bench holds vtrkp and vtrkn itself through its start-up. The wait is cut to end on the
    // last edge of a clk_hk cycle, where the boot checks the state: a snapshot with no edge
    // in the start-up takes tracking back to a search within four cycles.
    parameter int unsigned BOOT_EDGES    = 6,
    parameter int unsigned BOOT_PERIOD   = 20,
    parameter int unsigned BOOT_LIMIT    = 200,
    // clk_hk runs this many times slower than the boot clock, because the reference
    // monitor's handshake must return within three clk_hk cycles
    parameter int unsigned BOOT_HK_RATIO = 6,
    parameter int unsigned HK_PERIOD     = 20000,
    // Hold every output enable open, as in lock, for runs shorter than the lock window
    parameter bit          OE_OPEN       = 1'b0,
    // Keep early and late from the logic until this time (ps), so a run can hold a known error first
    parameter int unsigned HOLD_PS       = 0,
    // Loop filter state forced half a clk_logic cycle after the first edge past PRELOAD_PS
    // (0 for none), with the accumulator's fraction cleared under the fine code it holds
    parameter int unsigned PRELOAD_PS    = 0,
    parameter int          PRELOAD_A1    = 0,
    parameter int          PRELOAD_A2    = 0,
    parameter int unsigned PRELOAD_KI    = 5
) (
    input  logic        clk_logic,
    input  logic        rst_n,
    input  logic        early,
    input  logic        late,
    input  logic [8:1]  snap,
    output logic [5:0]  coarse,
    output logic [7:1]  m,
    output logic [15:1] u,
    output logic [8:1]  oe,
    output logic [9:0]  trk,
    output logic        trk_fast,
    output logic [6:0]  fine,
    output logic        locked
);

    localparam logic [3:0] TRACK  = 4'd3;
    localparam logic [3:0] SETTLE = 4'd11;

    logic        boot_clock = 1'b0;
    logic        boot_hk_clock = 1'b0;
    logic        boot_reset_n = 1'b1;
    logic        boot_done = 1'b0;
    logic        hk_clock = 1'b0;
    logic        use_divider = 1'b0;
    logic        decisions_open = 1'b0;
    logic        clock;
    logic [8:1]  logic_oe;
    logic        psel = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite = 1'b0;
    logic [7:0]  paddr = 8'h00;
    logic [31:0] pwdata = 32'h0;

    task automatic boot_edge();
        #(BOOT_PERIOD / 2) boot_clock = 1'b1;
        #(BOOT_PERIOD / 2) boot_clock = 1'b0;
    endtask

    // one clk_hk cycle of the boot, rising with the first boot edge
    task automatic boot_hk_edge();
        for (int k = 0; k < BOOT_HK_RATIO; k++) begin
            #(BOOT_PERIOD / 2) boot_clock = 1'b1;
            if (k == 0) boot_hk_clock = 1'b1;
            if (k == BOOT_HK_RATIO / 2) boot_hk_clock = 1'b0;
            #(BOOT_PERIOD / 2) boot_clock = 1'b0;
        end
    endtask

    task automatic boot_write(input logic [7:0] address, input logic [31:0] data);
        psel = 1'b1;
        pwrite = 1'b1;
        paddr = address;
        pwdata = data;
        boot_hk_edge();
        penable = 1'b1;
        boot_hk_edge();
        psel = 1'b0;
        penable = 1'b0;
        pwrite = 1'b0;
    endtask

    // start-up clock, PRESET and CONTROL (enable, preset_enable, restart)
    initial begin
        // A reset asserted by the initialiser would make no negedge, so pulse it here
        if (BOOT_EDGES > 0) begin
            #1 boot_reset_n = 1'b0;
            #(BOOT_PERIOD / 4) boot_reset_n = 1'b1;
            repeat (2) boot_hk_edge();
            boot_write(8'h0C, 32'(PRESET_COARSE) | 32'(PRESET_FINE) << 8 | 32'(PRESET_TRK) << 16);
            boot_write(8'h04, 32'h19);
            for (int edge_count = 6 * BOOT_HK_RATIO; edge_count < BOOT_LIMIT; edge_count++) begin
                if (edge_count >= BOOT_EDGES && core.state == TRACK && core.coarse == 6'(PRESET_COARSE)
                    && boot_hk_clock == 1'b0) break;
                boot_hk_edge();
                if (core.state == SETTLE && core.sequencer.timer + 8'(BOOT_HK_RATIO) < core.sequencer.wait_limit) begin
                    force core.sequencer.timer = core.sequencer.wait_limit - 8'(BOOT_HK_RATIO);
                    release core.sequencer.timer;
                end
            end
            if (core.state != TRACK) $display("error: the logic did not reach tracking in the boot");
            if (core.trk != 10'(PRESET_TRK) || core.trk_fast)
                $display("error: the boot left the DAC at %0d with fast %0d", core.trk, core.trk_fast);
        end
        boot_reset_n = 1'b1;
        boot_done = 1'b1;
        $display("boot done at %0d ps", $time);
    end

    // housekeeping clock after the boot
    always begin
        wait (boot_done);
        #(HK_PERIOD / 2) hk_clock = !hk_clock;
    end

    initial #(HOLD_PS) decisions_open = 1'b1;

    // The step run loads a1 and a2 as a long run of decisions of the step's sign leaves them,
    // so its recovery starts at the gain it would reach, and the model starts from the same
    // state. The force lasts 1 ps, between two clock edges.
    initial if (PRELOAD_PS > 0) begin
        #(PRELOAD_PS);
        @(posedge clk_logic);
        @(negedge clk_logic);
        force core.filter.a1 = 10'(PRELOAD_A1);
        force core.filter.a2 = 10'(PRELOAD_A2);
        force core.filter.ki_index = 3'(PRELOAD_KI);
        force core.filter.accumulator = {core.filter.fine, 6'b0};
        #1;
        release core.filter.a1;
        release core.filter.a2;
        release core.filter.ki_index;
        release core.filter.accumulator;
        $display("preload at %0d ps: fine %0d", $time, core.filter.fine);
    end

    // Hand over to the divider only while its clock is low, so the switch makes no edge
    always @(boot_done or clk_logic) begin
        if (boot_done && clk_logic === 1'b0) use_divider = 1'b1;
    end

    assign clock = use_divider ? clk_logic : boot_clock;

    cacsam_logic core (
        .clk_logic(clock),
        .clk_hk   (boot_done ? hk_clock : boot_hk_clock),
        .rst_n    (use_divider ? rst_n : boot_reset_n),
        .early    (use_divider && decisions_open && early),
        .late     (use_divider && decisions_open && late),
        .snap     (snap),
        .psel     (psel),
        .penable  (penable),
        .pwrite   (pwrite),
        .paddr    (paddr),
        .pwdata   (pwdata),
        .prdata   (),
        .pready   (),
        .pslverr  (),
        .coarse   (coarse),
        .m        (m),
        .u        (u),
        .oe       (logic_oe),
        .trk      (),
        .trk_fast (trk_fast),
        .locked   (locked)
    );

    assign fine = core.filter.fine;
    assign oe = OE_OPEN ? '1 : logic_oe;

    // The DAC stays at the preset code, because the bench's step and its model run on one line
    // table. The logic would move it only with the fine code in an end eighth.
    assign trk = 10'(PRESET_TRK);

endmodule
