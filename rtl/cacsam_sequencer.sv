`timescale 1ps / 1ps

// Start-up and mode sequencer on clk_logic. After a reset or restart it gates the outputs,
// waits four cycles for every output gate to close, and then takes the codes to minimum
// delay, climbs the coarse band at fine 0 in steps of CLIMB_STEP, halves the last step and
// places the tracking element, or loads the preset or manual codes through the DAC's fast
// path. Either way it then releases the fast path and waits SETTLE_CYCLES, still gated,
// before tracking or bypass starts. In tracking the fine loop runs and the DAC follows the
// fine code's drift a code at a time. The coarse code only moves while every gate is closed,
// and then by at most COARSE_SLEW codes a cycle.
module cacsam_sequencer #(
    parameter int unsigned SEARCH_WAIT   = 8,
    parameter int unsigned CLIMB_STEP    = 4,
    parameter int unsigned STEP_BACK     = 2,
    parameter int unsigned RETRY_CYCLES  = 1024,
    parameter int unsigned DAC_CEILING   = 1022,
    parameter int unsigned PLACE_TARGET  = 896,
    parameter int unsigned PLACE_STEP    = 64,
    parameter int unsigned PLACE_WAIT    = 16,
    parameter int unsigned TRACK_CYCLES  = 8,
    parameter int unsigned SETTLE_CYCLES = 100,
    parameter int unsigned COARSE_SLEW   = 2
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        clear_codes,
    input  logic        codes_cleared,

    // configuration
    input  logic        enable,
    input  logic        hold,
    input  logic        bypass,
    input  logic        preset_enable,
    input  logic        restart,
    input  logic [5:0]  manual_coarse,
    input  logic [6:0]  manual_fine,
    input  logic [9:0]  manual_trk,
    input  logic [5:0]  preset_coarse,
    input  logic [6:0]  preset_fine,
    input  logic [9:0]  preset_trk,
    input  logic [7:0]  oe_mask,
    input  logic        reference_lost,

    // loop
    input  logic        early,
    input  logic        late,
    input  logic [8:1]  snap,
    input  logic [6:0]  fine,
    input  logic        locked,
    input  logic        wrong_pattern,
    input  logic        end_stop,
    input  logic        lock_timeout,

    output logic [3:0]  state,
    output logic [5:0]  coarse,
    output logic [9:0]  trk,
    output logic        trk_fast,
    output logic [8:1]  oe,
    output logic        run,
    output logic        clear,
    output logic        load,
    output logic        seek,
    output logic [6:0]  target,
    output logic        early_kept,
    output logic        late_kept,
    output logic        track,
    output logic        freeze,
    output logic [6:0]  events
);

    localparam logic [3:0] CLOSE      = 4'd0;
    localparam logic [3:0] SEARCH     = 4'd1;
    localparam logic [3:0] SLOW_CHECK = 4'd2;
    localparam logic [3:0] TRACK      = 4'd3;
    localparam logic [3:0] TOO_FAST   = 4'd4;
    localparam logic [3:0] TOO_SLOW   = 4'd5;
    localparam logic [3:0] HOLD       = 4'd6;
    localparam logic [3:0] BYPASS     = 4'd7;
    localparam logic [3:0] LOST       = 4'd8;
    localparam logic [3:0] DISABLED   = 4'd9;
    localparam logic [3:0] PLACE      = 4'd10;
    localparam logic [3:0] SETTLE     = 4'd11;
    localparam logic [3:0] LOAD       = 4'd12;

    // placement steps
    localparam logic [1:0] RAISE   = 2'd0;
    localparam logic [1:0] DESCEND = 2'd1;
    localparam logic [1:0] FINISH  = 2'd2;

    localparam logic [6:0] FINE_MID   = 7'd64;
    localparam logic [6:0] TOP_EIGHTH = 7'd112;
    localparam logic [6:0] LOW_EIGHTH = 7'd15;
    localparam logic [9:0] CEILING    = 10'(DAC_CEILING);
    localparam logic [9:0] PLACE_TOP  = 10'(PLACE_TARGET < DAC_CEILING ? PLACE_TARGET : DAC_CEILING);
    localparam int unsigned FIRST_WAIT = SEARCH_WAIT > PLACE_WAIT ? SEARCH_WAIT : PLACE_WAIT;
    localparam logic [6:0] CLIMB_BIT  = 7'(CLIMB_STEP);
    localparam logic [5:0] CLIMB_TOP  = 6'(64 - CLIMB_STEP);

    if (FIRST_WAIT > 255 || PLACE_WAIT > 255 || SETTLE_CYCLES > 255 || SETTLE_CYCLES < 1) begin : timer_check
        $error("cacsam_sequencer: a wait does not fit the 8-bit timer");
    end

    if (CLIMB_STEP < 2 || CLIMB_STEP > 32 || (CLIMB_STEP & (CLIMB_STEP - 1)) != 0) begin : climb_check
        $error("cacsam_sequencer: CLIMB_STEP must be a power of two from 2 to 32");
    end

    logic [3:0] state_next;
    logic [5:0] coarse_target;
    logic [5:0] target_next;
    logic [5:0] coarse_step;
    logic       arrived;
    logic [9:0] trk_next;
    logic       fast_next;
    logic [3:0] closing;
    logic [3:0] closing_next;
    logic       gates_closed;
    logic [6:0] search_bit;
    logic [5:0] search_base;
    logic [5:0] base_next;
    logic       climbing;
    logic       climb_on;
    logic [7:0] timer;
    logic       waiting;
    logic [7:0] wait_limit;
    logic       done;
    logic [1:0] phase;
    logic [1:0] phase_next;
    logic       settle_bypass;
    logic       edge_found;
    logic       no_edge;
    logic       forced_search;
    logic       search_request;
    logic       edges_lost;
    logic       cleared_pending;
    logic       resume;
    logic       decision_seen;
    logic       open_next;
    logic       locked_before;
    logic       too_fast_event;
    logic       too_slow_event;
    logic [9:0] retry_timer;
    logic [7:0] track_count;
    logic       fine_at_end;
    logic [9:0] trk_goal;
    logic       slew_due;

    // A 1 followed by a 0 toward tap 8 is the previous rising input edge inside the
    // line, so the line is longer than one period whatever the duty cycle.
    assign edge_found = |(snap[7:1] & ~snap[8:2]);
    assign no_edge = &snap || !(|snap);

    assign base_next = edge_found ? search_base : coarse;

    // The search climbs instead of bisecting. At ss the taps behind the slow stage stand at
    // vdd at high codes, which reads as a short line, so no probe may lie more than
    // CLIMB_STEP above a code that showed no edge.
    assign climbing = search_bit == CLIMB_BIT;
    assign climb_on = climbing && !edge_found && coarse != CLIMB_TOP;

    assign arrived = coarse == coarse_target;

    function automatic logic [5:0] tracking_band(input logic [6:0] first);
        return first > 7'(STEP_BACK) ? 6'(first - 7'(STEP_BACK)) : 6'd0;
    endfunction

    function automatic logic [9:0] raised(input logic [9:0] code);
        return 11'(code) + 11'(PLACE_STEP) >= 11'(PLACE_TOP) ? PLACE_TOP : 10'(code + 10'(PLACE_STEP));
    endfunction

    function automatic logic [9:0] capped(input logic [9:0] code);
        return code > CEILING ? CEILING : code;
    endfunction

    // The equal case loads the target, which is the same code in hardware and lets a code
    // that powers up unknown in simulation resolve.
    always_comb begin
        if (coarse < coarse_target)
            coarse_step = coarse_target - coarse > 6'(COARSE_SLEW) ? coarse + 6'(COARSE_SLEW) : coarse_target;
        else if (coarse > coarse_target)
            coarse_step = coarse - coarse_target > 6'(COARSE_SLEW) ? coarse - 6'(COARSE_SLEW) : coarse_target;
        else
            coarse_step = coarse_target;
    end

    // waits count from the cycle in which the coarse code reaches its target
    assign waiting = state == SEARCH || state == SLOW_CHECK || state == PLACE || state == LOAD || state == SETTLE;

    always_comb begin
        if (state == SEARCH && search_bit[6]) wait_limit = 8'(FIRST_WAIT);
        else if ((state == PLACE && phase == RAISE) || state == LOAD) wait_limit = 8'(PLACE_WAIT);
        else if (state == SETTLE) wait_limit = 8'(SETTLE_CYCLES);
        else wait_limit = 8'(SEARCH_WAIT);
    end

    assign done = arrived && 9'(timer) + 9'd1 >= 9'(wait_limit);

    // DAC steps in tracking and bypass
    assign fine_at_end = fine >= TOP_EIGHTH || fine <= LOW_EIGHTH;
    assign trk_goal = capped(manual_trk);
    assign slew_due = 32'(track_count) + 1 >= TRACK_CYCLES;

    // next state
    always_comb begin
        state_next     = state;
        target_next    = coarse_target;
        trk_next       = trk;
        phase_next     = phase;
        target         = fine;
        load           = 1'b0;
        clear          = 1'b0;
        seek           = 1'b0;
        run            = 1'b0;
        search_request = 1'b0;
        edges_lost     = 1'b0;
        too_fast_event = 1'b0;
        too_slow_event = 1'b0;

        if (state == CLOSE) begin
            if (gates_closed) begin
                load  = 1'b1;
                clear = 1'b1;
                if (!enable) begin
                    state_next  = DISABLED;
                    target_next = 6'd0;
                    target      = 7'd0;
                    trk_next    = 10'd0;
                end else if (bypass) begin
                    state_next  = LOAD;
                    target_next = manual_coarse;
                    target      = manual_fine;
                    trk_next    = capped(manual_trk);
                end else if (preset_enable && !forced_search) begin
                    state_next  = LOAD;
                    target_next = preset_coarse;
                    target      = preset_fine;
                    trk_next    = capped(preset_trk);
                end else begin
                    state_next  = SEARCH;
                    target_next = 6'd0;
                    target      = 7'd0;
                    trk_next    = 10'd0;
                end
            end
        end else if (restart || (!enable && state != DISABLED)) begin
            state_next = CLOSE;
        end else if ((reference_lost || codes_cleared) && state != DISABLED && state != LOST) begin
            state_next = LOST;
        end else begin
            case (state)
                SEARCH: begin
                    if (bypass) begin
                        state_next = CLOSE;
                    end else if (done) begin
                        if (search_bit[6]) begin
                            if (edge_found) begin
                                state_next     = TOO_FAST;
                                too_fast_event = 1'b1;
                            end else begin
                                target_next = 6'(CLIMB_STEP);
                            end
                        end else if (climb_on) begin
                            target_next = coarse + 6'(CLIMB_STEP);
                        end else if (!search_bit[0]) begin
                            target_next = base_next | search_bit[5:0] >> 1;
                        end else if (base_next == 6'd63) begin
                            state_next  = SLOW_CHECK;
                            target_next = 6'd63;
                            target      = 7'd127;
                            load        = 1'b1;
                        end else begin
                            state_next  = PLACE;
                            phase_next  = RAISE;
                            target_next = base_next + 6'd1;
                            trk_next    = raised(trk);
                        end
                    end
                end

                SLOW_CHECK: begin
                    if (bypass) begin
                        state_next = CLOSE;
                    end else if (done) begin
                        if (edge_found) begin
                            state_next = PLACE;
                            phase_next = RAISE;
                            target     = 7'd0;
                            load       = 1'b1;
                            trk_next   = raised(trk);
                        end else begin
                            state_next     = TOO_SLOW;
                            too_slow_event = 1'b1;
                        end
                    end
                end

                // From the first band with D > T the DAC rises a step at a time, and after
                // each step the coarse code comes down while D > T still holds, so the line
                // stays near one period and keeps its swing.
                PLACE: begin
                    if (bypass) begin
                        state_next = CLOSE;
                    end else if (no_edge) begin
                        state_next = CLOSE;
                        edges_lost = 1'b1;
                    end else if (phase == FINISH) begin
                        if (arrived) begin
                            state_next = SETTLE;
                            target     = FINE_MID;
                            load       = 1'b1;
                            clear      = 1'b1;
                        end
                    end else if (done) begin
                        if ((phase == RAISE || edge_found) && coarse == 6'd0) begin
                            phase_next  = FINISH;
                            target_next = 6'd0;
                        end else if (phase == RAISE || edge_found) begin
                            phase_next  = DESCEND;
                            target_next = coarse - 6'd1;
                        end else if (trk == PLACE_TOP) begin
                            phase_next  = FINISH;
                            target_next = tracking_band(7'(coarse) + 7'd1);
                        end else begin
                            phase_next  = RAISE;
                            target_next = coarse + 6'd1;
                            trk_next    = raised(trk);
                        end
                    end
                end

                LOAD: begin
                    if (bypass != settle_bypass || (bypass && manual_coarse != coarse_target)) begin
                        state_next = CLOSE;
                    end else if (done) begin
                        state_next = SETTLE;
                    end
                end

                SETTLE: begin
                    if (bypass != settle_bypass || (bypass && manual_coarse != coarse_target)) begin
                        state_next = CLOSE;
                    end else if (done) begin
                        state_next = settle_bypass ? BYPASS : TRACK;
                        clear      = 1'b1;
                    end
                end

                TRACK: begin
                    if (bypass) begin
                        state_next = manual_coarse == coarse ? BYPASS : CLOSE;
                    end else if (hold) begin
                        state_next = HOLD;
                    end else if (wrong_pattern || end_stop || lock_timeout) begin
                        state_next     = CLOSE;
                        search_request = 1'b1;
                    end else begin
                        run = 1'b1;
                        if (fine_at_end && slew_due) begin
                            if (fine >= TOP_EIGHTH && trk < CEILING) trk_next = trk + 10'd1;
                            else if (fine <= LOW_EIGHTH && trk != 10'd0) trk_next = trk - 10'd1;
                        end
                    end
                end

                HOLD: begin
                    if (bypass) state_next = manual_coarse == coarse ? BYPASS : CLOSE;
                    else if (!hold) state_next = TRACK;
                end

                // With the outputs open the DAC moves a code every TRACK_CYCLES, as in tracking.
                BYPASS: begin
                    if (!bypass || manual_coarse != coarse) begin
                        state_next = CLOSE;
                    end else begin
                        seek   = 1'b1;
                        target = manual_fine;
                        if (trk != trk_goal && slew_due) trk_next = trk < trk_goal ? trk + 10'd1 : trk - 10'd1;
                    end
                end

                // An input out of range is searched again now and then, because it may
                // come from a PLL that had not settled when the search ran.
                TOO_FAST, TOO_SLOW: begin
                    if (bypass || 32'(retry_timer) + 1 >= RETRY_CYCLES) state_next = CLOSE;
                end

                // Codes cleared by a long loss start a new search.
                LOST: begin
                    if (!reference_lost && !codes_cleared) begin
                        if (cleared_pending || !resume) state_next = CLOSE;
                        else if (bypass) state_next = BYPASS;
                        else state_next = hold ? HOLD : TRACK;
                    end
                end

                DISABLED: begin
                    if (enable) state_next = CLOSE;
                end

                default: state_next = CLOSE;
            endcase
        end
    end

    assign open_next = ((state == TRACK && locked) || state == HOLD || state == BYPASS)
                       && (state_next == TRACK || state_next == HOLD || state_next == BYPASS);

    // This counter has no reset because it must count edges while the reset is held.
    // It fills after four edges with every enable low. It also clears on the edge that
    // opens the outputs, so a reset in the first cycle after that still waits four edges.
    assign closing_next = |oe || open_next ? 4'd0 : {closing[2:0], 1'b1};
    assign gates_closed = closing[3];

    always_ff @(posedge clk) closing <= closing_next;

    // The fast path of the DAC is closed in the gated states once the gates have closed,
    // and opens on the edge that enters SETTLE. Its release steps vtrkp by a millivolt or
    // two, which settles through the slow path, so SETTLE waits that out with every output
    // still gated. A loss keeps it as it was.
    always_comb begin
        case (state_next)
            CLOSE, SEARCH, SLOW_CHECK, PLACE, LOAD, TOO_FAST, TOO_SLOW, DISABLED:
                fast_next = closing_next[3];
            LOST: fast_next = trk_fast;
            default: fast_next = 1'b0;
        endcase
    end

    // Codes have no reset, so a reset moves them only once the gates have closed. The
    // reference monitor's clear_codes clears them at once, with every output already gated.
    always_ff @(posedge clk or posedge clear_codes) begin
        if (clear_codes) begin
            coarse        <= 6'd0;
            coarse_target <= 6'd0;
            trk           <= 10'd0;
            trk_fast      <= 1'b1;
        end else begin
            coarse        <= gates_closed ? coarse_step : coarse;
            coarse_target <= target_next;
            trk           <= trk_next;
            trk_fast      <= fast_next;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state           <= CLOSE;
            oe              <= '0;
            search_bit      <= '0;
            search_base     <= '0;
            timer           <= '0;
            phase           <= RAISE;
            settle_bypass   <= 1'b0;
            retry_timer     <= '0;
            track_count     <= '0;
            forced_search   <= 1'b0;
            cleared_pending <= 1'b0;
            resume          <= 1'b0;
            decision_seen   <= 1'b0;
            locked_before   <= 1'b0;
        end else begin
            state         <= state_next;
            oe            <= open_next ? oe_mask : '0;
            locked_before <= locked;
            phase         <= phase_next;

            // search steps
            if (state == CLOSE) begin
                search_bit  <= 7'b100_0000;
                search_base <= '0;
            end else if (state == SEARCH && done) begin
                if (search_bit[6]) search_bit <= CLIMB_BIT;
                else if (!climb_on) search_bit <= search_bit >> 1;
                if (!search_bit[6]) search_base <= base_next;
            end

            if (!waiting || state_next != state || done) timer <= '0;
            else if (arrived) timer <= timer + 8'd1;

            if (state == CLOSE) settle_bypass <= bypass;

            if ((state == TOO_FAST || state == TOO_SLOW) && state_next == state)
                retry_timer <= retry_timer + 10'd1;
            else
                retry_timer <= '0;

            if ((run && fine_at_end && !slew_due) || (seek && trk != trk_goal && !slew_due))
                track_count <= track_count + 8'd1;
            else
                track_count <= '0;

            if (search_request || edges_lost || codes_cleared) forced_search <= 1'b1;
            else if (restart || (state == CLOSE && gates_closed)) forced_search <= 1'b0;

            if (codes_cleared) cleared_pending <= 1'b1;
            else if (state == CLOSE) cleared_pending <= 1'b0;

            if (state_next == LOST && state != LOST) resume <= state == TRACK || state == HOLD || state == BYPASS;

            // first decision after a reset, restart or loss is dropped
            if (state != TRACK && state != HOLD) decision_seen <= 1'b0;
            else if (run && (early || late)) decision_seen <= 1'b1;
        end
    end

    assign early_kept = early && decision_seen;
    assign late_kept = late && decision_seen;
    assign track = state == TRACK;
    assign freeze = state == HOLD;

    // lock_lost, wrong_pattern, end_stop, lock_timeout, too_fast, too_slow, edges_lost
    assign events = {edges_lost, too_slow_event, too_fast_event, search_request && lock_timeout,
                     search_request && end_stop, search_request && wrong_pattern,
                     locked_before && !locked};

endmodule
