`timescale 1ps / 1ps

// cacsam_logic as the glitch bench's d_cosim sees it. A boot on a clock of our own brings
// the logic into lock with its outputs opened by the sequencer, and with the fine code
// near one end so that a carry follows a few divider edges after the hand-over. A script
// then drives the registers and the housekeeping clock for the run's events. The boot, the
// held clk_hk, the code delays and the chip reset pin belong to this wrapper, for short
// runs, and the logic itself has no such switch.
module glitch_cosim #(
    parameter int unsigned PRESET_COARSE = 0,
    parameter int unsigned PRESET_FINE   = 64,
    // 1 ramps the fine code up to RAMP_TO after lock, 2 ramps it down
    parameter int unsigned RAMP          = 1,
    parameter int unsigned RAMP_TO       = 124,
    // divider edges from the hand-over to the carry
    parameter int unsigned CARRY_LEFT    = 2,
    // 0 carry only, 1 enable, hold and bypass changes, 2 a stopped reference, 3 chip reset
    parameter int unsigned SCRIPT        = 0,
    parameter int unsigned HANDOVER_PS   = 3000,
    parameter int unsigned CODE_DELAY    = 0,
    parameter int unsigned SLEW_CODES    = 4,
    parameter int unsigned SLEW_DELAY    = 125,
    parameter int unsigned OE_DELAY      = 31,
    parameter int unsigned RESET_DELAY   = 0,
    // divider edges from the last event to the end of the run
    parameter int unsigned TAIL_EDGES    = 1,
    parameter int unsigned HK_LIMIT      = 5000,
    parameter int unsigned STOP_WATCH    = 3000,
    parameter int unsigned BOOT_PERIOD   = 20,
    parameter int unsigned BOOT_HK_RATIO = 6,
    parameter int unsigned BOOT_LIMIT    = 400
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
    output logic        locked,
    output logic        chip_reset_n,
    output logic        done
);

    localparam logic [3:0] TRACK       = 4'd3;
    localparam logic [3:0] HOLD        = 4'd6;
    localparam int         CARRY_COUNT = 32;
    localparam logic [8:1] LOCK_PATTERN = 8'b1111_0000;
    localparam int         NONE = 0, ALTERNATE = 1, EARLY = 2, LATE = 3;

    logic        boot_clock = 1'b0;
    logic        boot_hk_clock = 1'b0;
    logic        boot_reset_n = 1'b1;
    logic        boot_done = 1'b0;
    logic        hk_clock = 1'b0;
    logic        use_divider = 1'b0;
    logic        boot_early = 1'b0;
    logic        boot_late = 1'b0;
    int          boot_decisions = NONE;
    logic        psel = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite = 1'b0;
    logic [7:0]  paddr = 8'h00;
    logic [31:0] pwdata = 32'h0;
    int          code_delay = 0;
    int          oe_delay = 0;
    logic        answered;
    logic [5:0]  logic_coarse;
    logic [7:1]  logic_m;
    logic [15:1] logic_u;
    logic [8:1]  logic_oe;
    logic [6:0]  manual_fine;
    logic [5:0]  manual_coarse;

    // boot clock and its housekeeping clock
    task automatic boot_edge();
        #(BOOT_PERIOD / 2) boot_clock = 1'b1;
        #(BOOT_PERIOD / 2) boot_clock = 1'b0;
    endtask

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

    always @(negedge boot_clock) begin
        case (boot_decisions)
            ALTERNATE: {boot_early, boot_late} <= boot_early ? 2'b01 : 2'b10;
            EARLY:     {boot_early, boot_late} <= 2'b10;
            LATE:      {boot_early, boot_late} <= 2'b01;
            default:   {boot_early, boot_late} <= 2'b00;
        endcase
    end

    // Housekeeping clock after the boot. This wrapper holds clk_hk for a short run: an edge
    // comes as soon as the clk_logic side of both handshakes has answered, so register writes
    // cross in about three logic cycles instead of the 60 ns of a 50 MHz clock. Without an
    // answer an edge comes HK_LIMIT after the last one, or every 100 ps once clk_logic has
    // been still for STOP_WATCH, so a stopped reference is found lost within a few ns.
    assign answered = core.monitor.acknowledge == core.monitor.request
                      && core.regs.acknowledge == core.regs.request;

    int last_logic_edge = 0;
    always @(posedge clk_logic) last_logic_edge = $time;

    task automatic hk_edge();
        for (int waited = 0; !answered && waited < HK_LIMIT; waited += 100) begin
            if (use_divider && $time - last_logic_edge > STOP_WATCH) break;
            #100;
        end
        #25 hk_clock = 1'b1;
        #25 hk_clock = 1'b0;
    endtask

    task automatic write(input logic [7:0] address, input logic [31:0] data);
        psel = 1'b1;
        pwrite = 1'b1;
        paddr = address;
        pwdata = data;
        hk_edge();
        penable = 1'b1;
        hk_edge();
        psel = 1'b0;
        penable = 1'b0;
        pwrite = 1'b0;
    endtask

    // edges until the written registers have crossed to clk_logic
    task automatic deliver();
        while (core.regs.config_hk != core.regs.registers) hk_edge();
        wait (core.regs.config_logic == core.regs.config_hk);
    endtask

    function automatic logic [31:0] codes(input logic [5:0] coarse_code, input logic [6:0] fine_code);
        return 32'(coarse_code) | 32'(fine_code) << 8;
    endfunction

    // boot into lock, then to the carry
    initial begin
        #1 boot_reset_n = 1'b0;
        #(BOOT_PERIOD / 4) boot_reset_n = 1'b1;
        repeat (2) boot_hk_edge();
        boot_write(8'h0C, codes(6'(PRESET_COARSE), 7'(PRESET_FINE)));
        boot_write(8'h04, 32'h19);

        // alternating decisions and the lock pattern until the logic opens every output
        boot_decisions = ALTERNATE;
        for (int count = 0; count < BOOT_LIMIT; count += BOOT_HK_RATIO) begin
            if (core.state == TRACK && core.coarse == 6'(PRESET_COARSE) && core.locked && core.oe == 8'hff) break;
            boot_hk_edge();
        end
        if (!(core.locked && core.oe == 8'hff)) $display("error: the logic did not lock in the boot");

        // The codes after the carry for bypass, and hold on, which goes out with the first
        // clk_hk edge after the hand-over because none comes before it to take it across
        if (SCRIPT == 1) begin
            manual_coarse = RAMP == 1 ? 6'(PRESET_COARSE + 1) : 6'(PRESET_COARSE - 1);
            manual_fine = RAMP == 1 ? 7'(RAMP_TO) - core.sequencer.move_up - 7'(SLEW_CODES)
                                    : 7'(RAMP_TO) + core.sequencer.move_down + 7'(SLEW_CODES);
            boot_write(8'h08, codes(manual_coarse, manual_fine));
            boot_write(8'h04, 32'h0B);
        end

        // one sign of decision until the fine code is near its end, then none until the
        // carry count is CARRY_LEFT short
        boot_decisions = RAMP == 1 ? EARLY : LATE;
        for (int count = 0; count < BOOT_LIMIT; count++) begin
            if (RAMP == 1 ? core.filter.fine >= 7'(RAMP_TO) : core.filter.fine <= 7'(RAMP_TO)) break;
            boot_edge();
        end
        boot_decisions = NONE;
        for (int count = 0; count < BOOT_LIMIT; count++) begin
            if (32'(core.sequencer.carry_count) + CARRY_LEFT >= CARRY_COUNT) break;
            boot_edge();
        end
        if (core.coarse != 6'(PRESET_COARSE) || 32'(core.sequencer.carry_count) + CARRY_LEFT != CARRY_COUNT
            || !core.locked || core.oe != 8'hff)
            $display("error: the boot did not stop %0d edges before a carry", CARRY_LEFT);

        if ($time < HANDOVER_PS) #(HANDOVER_PS - $time);
        boot_done = 1'b1;
    end

    // Hand over to the divider only while its clock is low, so the switch makes no edge
    always @(boot_done or clk_logic) begin
        if (boot_done && clk_logic === 1'b0 && !use_divider) begin
            use_divider = 1'b1;
            code_delay = CODE_DELAY;
            $display("glitch_handover %0d", $time);
        end
    end

    // The code lines leave the logic on clk_logic, whose phase to the input the divider
    // fixes. This wrapper delays them by code_delay, set for each event, to place a code
    // change at other phases of the input. The delay stands for the logic's clock to output
    // and route, which layout will change. The output enables get oe_delay the same way.
    always @(logic_coarse) coarse <= #(code_delay) logic_coarse;
    always @(logic_m) m <= #(code_delay) logic_m;
    always @(logic_u) u <= #(code_delay) logic_u;
    always @(logic_oe) oe <= #(oe_delay) logic_oe;

    // Events. The first register write goes out at the hand-over and arrives a few edges
    // after the carry, and each later one goes out as soon as the handshake allows, because
    // every reference cycle costs about as much as a cycle of the closed loop.
    initial begin
        chip_reset_n = 1'b1;
        done = 1'b0;
        wait (use_divider);
        if (SCRIPT == 1) begin
            // hold on
            deliver();
            @(posedge clk_logic);
            @(negedge clk_logic);
            if (core.coarse == 6'(PRESET_COARSE) || core.state != HOLD)
                $display("error: the hold did not follow the carry");
            $display("glitch_event carry %0d", $time);
            $display("glitch_event hold %0d", $time);

            // hold off into bypass at the codes after the carry, whose MANUAL register the boot
            // wrote, and the slew to its fine code
            write(8'h04, 32'h0D);
            deliver();
            for (int step = 0; core.filter.fine != manual_fine && step < 3 * SLEW_CODES; step++) begin
                @(negedge clk_logic) code_delay = (step % SLEW_CODES) * SLEW_DELAY;
                // the coarse change goes out before the last step and arrives after it
                if (core.filter.fine == manual_fine + 7'd1 || core.filter.fine + 7'd1 == manual_fine) begin
                    manual_coarse = manual_coarse < 6'd63 ? manual_coarse + 6'd1 : manual_coarse - 6'd1;
                    write(8'h08, codes(manual_coarse, manual_fine));
                    while (core.regs.config_hk != core.regs.registers) hk_edge();
                end
                @(posedge clk_logic);
            end
            @(negedge clk_logic) code_delay = 0;
            if (core.filter.fine != manual_fine || logic_oe != 8'hff)
                $display("error: bypass did not slew to fine %0d with the outputs open", manual_fine);
            $display("glitch_event bypass_fine %0d", $time);

            // the manual coarse change, which the logic gates, and the outputs open again later
            wait (logic_oe == 8'h00);
            $display("glitch_event enable_off %0d", $time);
            oe_delay = OE_DELAY;
            wait (logic_oe == 8'hff);
            if (core.coarse != manual_coarse) $display("error: bypass did not apply coarse %0d", manual_coarse);
            $display("glitch_event enable_on %0d", $time);
        end else begin
            wait (core.coarse != 6'(PRESET_COARSE));
            $display("glitch_event carry %0d", $time);
            repeat (2) @(posedge clk_logic);
        end

        if (SCRIPT == 2) begin
            fork
                forever hk_edge();
            join_none
            wait (core.lost_hk);
            $display("glitch_event lost %0d", $time);
            @(posedge clk_logic);
            $display("glitch_event return %0d", $time);
        end else if (SCRIPT == 3) begin
            @(posedge clk_logic);
            #(RESET_DELAY) chip_reset_n = 1'b0;
            $display("glitch_event reset %0d", $time);
            wait (logic_coarse == 6'd0 && core.filter.fine == 7'd0);
            $display("glitch_event minimum_delay %0d", $time);
        end
        repeat (TAIL_EDGES) @(posedge clk_logic);
        #(code_delay + oe_delay) done = 1'b1;
    end

    cacsam_logic core (
        .clk_logic(use_divider ? clk_logic : boot_clock),
        .clk_hk   (boot_done ? hk_clock : boot_hk_clock),
        .rst_n    (use_divider ? rst_n : boot_reset_n),
        .early    (use_divider ? early : boot_early),
        .late     (use_divider ? late : boot_late),
        .snap     (use_divider ? snap : LOCK_PATTERN),
        .psel     (psel),
        .penable  (penable),
        .pwrite   (pwrite),
        .paddr    (paddr),
        .pwdata   (pwdata),
        .prdata   (),
        .pready   (),
        .pslverr  (),
        .coarse   (logic_coarse),
        .m        (logic_m),
        .u        (logic_u),
        .oe       (logic_oe),
        .locked   (locked)
    );

endmodule
