`timescale 1ps / 1ps

// cacsam_logic as the glitch bench's d_cosim sees it. The boot script brings the logic
// into lock on a clock of our own, hands over to the divider's clock and, a few edges
// later while clk_logic is low, dumps every variable of the logic to glitch_state.vcd
// and raises done, which ends the boot run. The event scripts start from that boot:
// this wrapper loads the dumped state at time zero (codes, lock state, enables, register
// crossings), overrides the codes and counters that its event asks for, and hands over
// to the divider's clock at once. The coarse-step script runs from zero volts instead:
// it resets the logic, loads a gated state of the search or of a reset at a chosen band
// and holds the logic's clock until the hand-over. The boot, the state loads, the held
// clocks, the code and enable delays and the chip reset pin belong to this wrapper, for
// short runs, and the logic itself has no such switch.
`define DEPOSIT(target, value) begin force target = value; release target; end

module glitch_cosim #(
    // 0 DAC step, 1 hold and bypass, 2 stopped reference, 3 chip reset, 4 enable changes,
    // 5 boot, 6 gated coarse step
    parameter int unsigned SCRIPT        = 5,
    parameter int unsigned PRESET_COARSE = 0,
    parameter int unsigned PRESET_FINE   = 64,
    parameter int unsigned PRESET_DAC    = 0,
    parameter int unsigned HANDOVER_PS   = 3000,
    parameter int unsigned BOOT_RELEASE_PS = 2200,
    // divider edges from the hand-over to the end of the boot
    parameter int unsigned BOOT_EDGES    = 3,
    parameter int unsigned QUIET_PS      = 300,
    // gated coarse step: the band before it and the move's target, clk_logic edges before
    // and after it, and the fine code
    parameter int unsigned STEP_FROM     = 32,
    parameter int unsigned STEP_TARGET   = 16,
    parameter int unsigned STEP_FINE     = 0,
    parameter int unsigned STEP_LEFT     = 2,
    parameter int unsigned STEP_EDGES    = 3,
    // DAC step: the logic's TRACK_CYCLES, and the window after the DAC's lines change
    parameter int unsigned TRACK_CYCLES  = 8,
    // the logic's release wait after a gated load, from its RTL
    parameter int unsigned SETTLE_CYCLES = 100,
    parameter int unsigned DAC_WINDOW_PS = 10000,
    // modes: clk_logic edges of the bypass coarse change's settling that run before the
    // outputs open, the rest loaded
    parameter int unsigned SETTLE_LEFT   = 1,
    parameter int unsigned CODE_DELAY    = 0,
    parameter int unsigned SLEW_CODES    = 4,
    parameter int unsigned SLEW_DELAY    = 125,
    parameter int unsigned OE_DELAY      = 31,
    // enable changes: ENABLE_CHANGES values of OUTPUT_ENABLE (a byte each) and their delays
    // (ps, 16 bits each) on top of OE_DELAY, the first change in the low bits
    parameter int unsigned ENABLE_CHANGES = 8,
    parameter logic [63:0]  ENABLE_MASKS  = 64'hFF00_FFFE_FF00_FFFE,
    parameter logic [127:0] ENABLE_PHASES = 128'd0,
    parameter int unsigned RESET_DELAY   = 0,
    // from the last event to the end of the run
    parameter int unsigned TAIL_PS       = 1000,
    // lock cycles left when the wrapper loads the lock counter after a return
    parameter int unsigned LOCK_LEFT     = 2,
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
    output logic [9:0]  trk,
    output logic        trk_fast,
    output logic        locked,
    output logic        chip_reset_n,
    output logic        done
);

    localparam int unsigned TRACK_STEP = 0, MODES = 1, STOP = 2, RESET = 3, ENABLE = 4, BOOT = 5, COARSE_STEP = 6;
    localparam logic [3:0] SEARCH      = 4'd1;
    localparam logic [3:0] TRACK       = 4'd3;
    localparam logic [3:0] HOLD        = 4'd6;
    localparam logic [3:0] BYPASS      = 4'd7;
    localparam logic [3:0] LOST        = 4'd8;
    localparam logic [3:0] SETTLE      = 4'd11;
    localparam logic [3:0] LOAD        = 4'd12;
    localparam int         LOCK_CYCLES = 32;
    localparam logic [6:0] TOP_EIGHTH  = 7'd112;
    // bit positions in cacsam_regs' configuration (enable, hold, bypass, preset_enable, restart,
    // manual coarse, fine and DAC, preset coarse, fine and DAC, output enables)
    localparam int HOLD_BIT = 57, BYPASS_BIT = 56, MANUAL_COARSE = 48, MANUAL_FINE = 41, MANUAL_DAC = 31;
    localparam logic [8:1] LOCK_PATTERN = 8'b1111_0000;
    localparam int         NONE = 0, ALTERNATE = 1;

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
    logic [9:0]  manual_dac;
    logic [9:0]  logic_trk;
    logic [9:0]  start_trk;
    logic [5:0]  start_coarse;
    logic [6:0]  start_fine;
    logic [$bits(core.regs.registers) - 1:0] settings;

    // boot clock and its housekeeping clock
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
            default:   {boot_early, boot_late} <= 2'b00;
        endcase
    end

    // Housekeeping clock after the boot. This wrapper holds clk_hk for a short run: an edge
    // comes as soon as the clk_logic side of the monitor's handshake has answered, so register
    // writes cross in a few logic cycles instead of the 60 ns of a 50 MHz clock. The register
    // handshake has no time-out and an extra clk_hk edge only samples it again, so it is not
    // waited for (a stop's return then clears about 8 ns sooner). Without an answer an edge
    // comes HK_LIMIT after the last one, or every 100 ps once clk_logic has been still for
    // STOP_WATCH, so a stopped reference is found lost within a few ns.
    assign answered = core.monitor.acknowledge == core.monitor.request;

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

    // Registers loaded on both sides of their crossing at once, because a crossing takes about
    // 8 ns of whole-IP transient. The logic takes the values on its next edge.
    task automatic load_settings();
        `DEPOSIT(core.regs.registers, settings)
        `DEPOSIT(core.regs.config_hk, settings)
        `DEPOSIT(core.regs.config_logic, settings)
    endtask

    // edges until the written registers have crossed to clk_logic
    task automatic deliver();
        while (core.regs.config_hk != core.regs.registers) hk_edge();
        wait (core.regs.config_logic == core.regs.config_hk);
    endtask

    function automatic logic [31:0] codes(input logic [5:0] coarse_code, input logic [6:0] fine_code,
                                          input logic [9:0] dac_code = 10'd0);
        return 32'(coarse_code) | 32'(fine_code) << 8 | 32'(dac_code) << 16;
    endfunction

    function automatic logic [7:1] sixteens(input logic [6:0] fine_code);
        for (int k = 1; k <= 7; k++) sixteens[k] = k <= int'(fine_code[6:4]);
    endfunction

    function automatic logic [15:1] units(input logic [6:0] fine_code);
        for (int k = 1; k <= 15; k++) units[k] = k <= int'(fine_code[3:0]);
    endfunction

    // Boot into lock, then a few divider edges, then the state dump at a quiet moment: the
    // codes move on rising clk_logic edges, so QUIET_PS after a falling one nothing is pending
    if (SCRIPT == BOOT) begin : boot
        initial begin
            #1 boot_reset_n = 1'b0;
            #(BOOT_PERIOD / 4) boot_reset_n = 1'b1;
            repeat (2) boot_hk_edge();
            boot_write(8'h0C, codes(6'(PRESET_COARSE), 7'(PRESET_FINE), 10'(PRESET_DAC)));
            boot_write(8'h04, 32'h19);

            // The logic holds the DAC's fast path closed while it loads the preset codes with
            // the outputs gated. The boot clock stops there until BOOT_RELEASE_PS, a little after
            // the bench lets go of vtrkp and vtrkn, so the line starts up at the loaded codes.
            for (int count = 0; count < BOOT_LIMIT; count++) begin
                if (core.trk_fast && core.coarse == 6'(PRESET_COARSE) && core.trk == 10'(PRESET_DAC)) break;
                boot_hk_edge();
            end
            if (!core.trk_fast || core.coarse != 6'(PRESET_COARSE) || core.trk != 10'(PRESET_DAC))
                $display("error: the logic did not load the preset codes with the DAC's fast path closed");
            if ($time < BOOT_RELEASE_PS) #(BOOT_RELEASE_PS - $time);

            // The bench holds vtrkp and vtrkn at the preset code's level through the start-up,
            // so the release wait that follows the load is cut to its last two cycles.
            for (int count = 0; count < BOOT_LIMIT; count++) begin
                if (core.state == SETTLE) break;
                boot_hk_edge();
            end
            if (core.state != SETTLE) $display("error: the logic did not reach the release wait after the load");
            else if (core.sequencer.timer < 8'(SETTLE_CYCLES - 3)) `DEPOSIT(core.sequencer.timer, 8'(SETTLE_CYCLES - 3))

            // alternating decisions and the lock pattern until the logic opens every output
            boot_decisions = ALTERNATE;
            for (int count = 0; count < BOOT_LIMIT; count += BOOT_HK_RATIO) begin
                if (core.state == TRACK && core.coarse == 6'(PRESET_COARSE) && core.locked && core.oe == 8'hff) break;
                boot_hk_edge();
            end
            if (!(core.locked && core.oe == 8'hff)) $display("error: the logic did not lock in the boot");
            boot_decisions = NONE;

            if ($time < HANDOVER_PS) #(HANDOVER_PS - $time);
            boot_done = 1'b1;
            wait (use_divider);
            repeat (BOOT_EDGES) @(posedge clk_logic);
            @(negedge clk_logic);
            #(QUIET_PS);
            if (core.state != TRACK || !core.locked || core.oe != 8'hff)
                $display("error: the logic left lock after the hand-over");
            $dumpfile("glitch_state.vcd");
            $dumpvars(0, core);
            $dumpflush;
            $display("glitch_boot_state %0d coarse %0d fine %0d dac %0d", $time, core.coarse, core.filter.fine, core.trk);
            done = 1'b1;
        end
    end

    // State load at time zero. Each variable is forced and released at once, so it keeps the
    // loaded value until its own process assigns it again, while a net goes back to its driver.
`ifdef LOAD_STATE
    initial begin
        `include "glitch_state.svh"
        #0;

        `DEPOSIT(core.sequencer.track_count, 8'd0)

        // hold on with the bypass codes: the fine code SLEW_CODES toward the middle and the DAC
        // a code up, on both sides of the registers' crossing
        if (SCRIPT == MODES) begin
            manual_coarse = core.coarse;
            manual_fine = core.filter.fine < 7'd64 ? core.filter.fine + 7'(SLEW_CODES)
                                                   : core.filter.fine - 7'(SLEW_CODES);
            manual_dac = core.trk + 10'd1;
            settings = core.regs.registers;
            settings[HOLD_BIT] = 1'b1;
            settings[MANUAL_COARSE +: 6] = manual_coarse;
            settings[MANUAL_FINE +: 7] = manual_fine;
            settings[MANUAL_DAC +: 10] = manual_dac;
            load_settings();
        end

        #0;
        if (core.state != TRACK || !core.locked || core.oe != 8'hff)
            $display("error: the loaded state is not in lock with the outputs open");
        start_trk = core.trk;
        start_coarse = core.coarse;
        start_fine = core.filter.fine;
        $display("glitch_start coarse %0d fine %0d dac %0d", core.coarse, core.filter.fine, start_trk);
        boot_done = 1'b1;
    end
`endif

    // Gated coarse step from zero volts: the logic is reset on the boot clock, loaded with
    // the outputs gated at STEP_FROM in the search's first wait, and left unclocked until the
    // hand-over, so the analog settles at the loaded codes. STEP_LEFT divider edges later the
    // wrapper loads the move's target, and the logic takes the coarse code there at its own
    // slew, as after a search decision or a reset.
    if (SCRIPT == COARSE_STEP) begin : step_case
        initial begin
            #1 boot_reset_n = 1'b0;
            #(BOOT_PERIOD / 4) boot_reset_n = 1'b1;
            repeat (2) boot_hk_edge();
            `DEPOSIT(core.sequencer.state, SEARCH)
            `DEPOSIT(core.sequencer.search_bit, 7'b100_0000)
            `DEPOSIT(core.sequencer.timer, 8'd0)
            `DEPOSIT(core.sequencer.closing, 4'b1111)
            `DEPOSIT(core.sequencer.coarse, 6'(STEP_FROM))
            `DEPOSIT(core.sequencer.coarse_target, 6'(STEP_FROM))
            `DEPOSIT(core.sequencer.trk, 10'd0)
            `DEPOSIT(core.sequencer.trk_fast, 1'b1)
            `DEPOSIT(core.sequencer.oe, 8'h00)
            `DEPOSIT(core.filter.fine, 7'(STEP_FINE))
            `DEPOSIT(core.filter.accumulator, {7'(STEP_FINE), 6'd0})
            `DEPOSIT(core.therm.m, sixteens(7'(STEP_FINE)))
            `DEPOSIT(core.therm.u, units(7'(STEP_FINE)))
            #(HANDOVER_PS - $time) boot_done = 1'b1;
            wait (use_divider);
            repeat (STEP_LEFT) @(posedge clk_logic);
            @(negedge clk_logic);
            `DEPOSIT(core.sequencer.coarse_target, 6'(STEP_TARGET))
        end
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
    always @(logic_trk) trk <= #(code_delay) logic_trk;
    int enable_changes = 0;
    always @(logic_oe) begin
        oe <= #(oe_delay) logic_oe;
        if (SCRIPT == ENABLE && use_divider) begin
            enable_changes++;
            $display("glitch_event enable_%0d %0d", enable_changes, $time);
        end
    end

    // Events. Each register write goes out as soon as the handshake allows, because every
    // reference cycle costs about as much as a cycle of the closed loop.
    initial begin
        chip_reset_n = 1'b1;
        done = 1'b0;
        wait (use_divider);
        if (SCRIPT == TRACK_STEP) begin
            // The fine code in its top eighth with the tracking count one short, loaded after
            // STEP_LEFT edges so that tap 8's edges before the step show where it stood, and
            // the logic steps the DAC up on the next edge.
            repeat (STEP_LEFT) @(posedge clk_logic);
            @(negedge clk_logic);
            `DEPOSIT(core.filter.fine, TOP_EIGHTH)
            `DEPOSIT(core.filter.accumulator, {TOP_EIGHTH, 6'd0})
            `DEPOSIT(core.therm.m, sixteens(TOP_EIGHTH))
            `DEPOSIT(core.therm.u, units(TOP_EIGHTH))
            `DEPOSIT(core.sequencer.track_count, 8'(TRACK_CYCLES - 1))
            wait (logic_trk != start_trk);
            $display("glitch_event dac_step %0d", $time);
            #(code_delay + DAC_WINDOW_PS) done = 1'b1;
        end else if (SCRIPT == COARSE_STEP) begin
            wait (logic_coarse != 6'(STEP_FROM));
            $display("glitch_event step %0d", $time);
            repeat (STEP_EDGES) @(posedge clk_logic);
            @(negedge clk_logic);
        end else if (SCRIPT == MODES) begin
            // hold on
            @(posedge clk_logic);
            @(negedge clk_logic);
            if (core.state != HOLD) $display("error: the hold did not arrive");
            $display("glitch_event hold %0d", $time);

            // Hold off into bypass at the held coarse code. The fine code slews a step a cycle,
            // each step at its own code delay, and the DAC a code in TRACK_CYCLES, with the
            // tracking count loaded one short so that it steps on bypass's first edge.
            settings[HOLD_BIT] = 1'b0;
            settings[BYPASS_BIT] = 1'b1;
            load_settings();
            wait (core.state == BYPASS);
            @(negedge clk_logic);
            `DEPOSIT(core.sequencer.track_count, 8'(TRACK_CYCLES - 1))
            fork
                begin
                    wait (logic_trk == manual_dac);
                    $display("glitch_event bypass_dac %0d", $time);
                end
                for (int step = 0; core.filter.fine != manual_fine && step < 3 * SLEW_CODES; step++) begin
                    code_delay = (step % SLEW_CODES) * SLEW_DELAY;
                    @(posedge clk_logic);
                    @(negedge clk_logic);
                end
            join
            code_delay = 0;
            if (core.filter.fine != manual_fine || logic_oe != 8'hff)
                $display("error: bypass did not slew to fine %0d with the outputs open", manual_fine);
            $display("glitch_event bypass_fine %0d", $time);

            // The manual coarse change, which the logic gates. Once the coarse code is there the
            // DAC has its code already, so the wrapper loads all but SETTLE_LEFT edges of the
            // load's wait and of the release wait after it, and the outputs open again.
            manual_coarse = manual_coarse < 6'd63 ? manual_coarse + 6'd1 : manual_coarse - 6'd1;
            settings[MANUAL_COARSE +: 6] = manual_coarse;
            load_settings();
            wait (logic_oe == 8'h00);
            $display("glitch_event enable_off %0d", $time);
            oe_delay = OE_DELAY;
            wait (core.state == LOAD && core.coarse == manual_coarse);
            @(negedge clk_logic);
            if (core.state == LOAD && core.sequencer.timer + 8'(1 + SETTLE_LEFT) < core.sequencer.wait_limit)
                `DEPOSIT(core.sequencer.timer, core.sequencer.wait_limit - 8'(1 + SETTLE_LEFT))
            wait (core.state == SETTLE);
            @(negedge clk_logic);
            if (core.sequencer.timer < 8'(SETTLE_CYCLES - 1 - SETTLE_LEFT))
                `DEPOSIT(core.sequencer.timer, 8'(SETTLE_CYCLES - 1 - SETTLE_LEFT))
            wait (logic_oe == 8'hff);
            if (core.coarse != manual_coarse) $display("error: bypass did not apply coarse %0d", manual_coarse);
            $display("glitch_event enable_on %0d", $time);
        end else if (SCRIPT == STOP) begin
            fork
                forever hk_edge();
            join_none
            wait (core.lost_hk);
            $display("glitch_event lost %0d", $time);
            @(posedge clk_logic);
            $display("glitch_event return %0d", $time);
            wait (core.state == LOST);

            // The relock needs 32 logic cycles of lock pattern. This wrapper loads the lock
            // counter LOCK_LEFT cycles short of lock once tracking resumes, to keep the run short.
            wait (core.state == TRACK);
            @(negedge clk_logic);
            `DEPOSIT(core.lock_detect.count, 6'(LOCK_CYCLES - 1 - LOCK_LEFT))
            $display("glitch_event track %0d", $time);
            wait (core.locked);
            $display("glitch_event relock %0d", $time);
            wait (logic_oe == 8'hff);
            $display("glitch_event reopen %0d", $time);
        end else if (SCRIPT == RESET) begin
            @(posedge clk_logic);
            #(RESET_DELAY) chip_reset_n = 1'b0;
            $display("glitch_event reset %0d", $time);
            // The codes reach minimum delay in COARSE_SLEW steps a cycle with every output gated,
            // which the reset step of the gated coarse cases shows, so the run ends an edge
            // after the codes first move, when the coarse code takes its first step.
            wait (logic_coarse != start_coarse || logic_trk != start_trk || core.filter.fine != start_fine);
            $display("glitch_event codes_move %0d", $time);
            @(posedge clk_logic);
        end else if (SCRIPT == ENABLE) begin
            // The first value is written through APB and crosses as any write does. A crossing
            // takes about 8 ns, so this wrapper loads each later value into the clk_logic side of
            // the registers, one a logic cycle, and the logic applies each two edges later. Each
            // change of the enables takes its own delay, set as the change before it goes out.
            oe_delay = OE_DELAY + int'(ENABLE_PHASES[15:0]);
            write(8'h10, 32'(ENABLE_MASKS[7:0]));
            deliver();
            while (enable_changes < 1) @(posedge clk_logic);
            fork
                for (int k = 1; k < ENABLE_CHANGES; k++) begin
                    @(negedge clk_logic);
                    `DEPOSIT(core.regs.config_logic, {core.regs.config_logic[$bits(core.regs.config_logic) - 1:8],
                                                      ENABLE_MASKS[8 * k +: 8]})
                end
                for (int k = 1; k < ENABLE_CHANGES; k++) begin
                    wait (enable_changes == k);
                    oe_delay = OE_DELAY + int'(ENABLE_PHASES[16 * k +: 16]);
                end
            join
            wait (enable_changes == ENABLE_CHANGES);
            if (logic_oe != ENABLE_MASKS[8 * (ENABLE_CHANGES - 1) +: 8])
                $display("error: the enables end at %h", logic_oe);
        end
        if (SCRIPT == COARSE_STEP) done = 1'b1;
        else if (SCRIPT != BOOT) #(TAIL_PS + code_delay + oe_delay) done = 1'b1;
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
        .trk      (logic_trk),
        .trk_fast (trk_fast),
        .locked   (locked)
    );

endmodule
