`timescale 1ps / 1ps

// Start-up and mode sequencer on clk_logic. After a reset or restart it gates the
// outputs, waits four cycles for every output gate to close, and then loads minimum
// delay and searches the coarse band at fine 0 (or loads the preset or manual codes).
// Tracking hands the fine code to the loop filter and carries into the coarse code
// when the fine code sits near an end. Any coarse change other than a carry happens
// with the outputs gated, and the outputs open in lock, in hold and in bypass.
module cacsam_sequencer #(
    parameter int unsigned SEARCH_WAIT     = 8,
    parameter int unsigned STEP_BACK       = 2,
    parameter int unsigned CARRY_MARGIN    = 8,
    parameter int unsigned CARRY_CYCLES    = 32,
    // First carry moves. The line tables of the three corners give 9 to 38 codes up and
    // 54 to 78 down at 2.0 GHz, so the first step up at ss can be 20 codes short.
    parameter int unsigned CARRY_MOVE_UP   = 16,
    parameter int unsigned CARRY_MOVE_DOWN = 64,
    parameter int unsigned LEARN_CYCLES    = 64,
    parameter int unsigned RETRY_CYCLES    = 1024
) (
    input  logic        clk,
    input  logic        rst_n,

    // configuration
    input  logic        enable,
    input  logic        hold,
    input  logic        bypass,
    input  logic        preset_enable,
    input  logic        restart,
    input  logic [5:0]  manual_coarse,
    input  logic [6:0]  manual_fine,
    input  logic [5:0]  preset_coarse,
    input  logic [6:0]  preset_fine,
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
    output logic [5:0]  events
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

    localparam logic [6:0] FINE_MID  = 7'd64;
    localparam logic [6:0] NEAR_HIGH = 7'(127 - CARRY_MARGIN);
    localparam logic [6:0] NEAR_LOW  = 7'(CARRY_MARGIN);

    logic [3:0] state_next;
    logic [5:0] coarse_next;
    logic [3:0] closing;
    logic       gates_closed;
    logic [6:0] search_bit;
    logic [5:0] search_base;
    logic [5:0] base_next;
    logic [7:0] search_timer;
    logic       search_done;
    logic       edge_found;
    logic       forced_search;
    logic       search_request;
    logic       resume;
    logic       decision_seen;
    logic       open_next;
    logic       locked_before;
    logic       too_fast_event;
    logic       too_slow_event;
    logic [9:0] retry_timer;

    logic       room_high;
    logic       room_low;
    logic [7:0] carry_count;
    logic       carry;
    logic [6:0] move_up;
    logic [6:0] move_down;
    logic [7:0] learn_timer;
    logic [6:0] learn_from;
    logic [6:0] learn_middle;
    logic       learn_high;
    logic signed [8:0] learned;
    logic signed [8:0] move;

    // A 1 followed by a 0 toward tap 8 is the previous rising input edge inside the
    // line, so the line is longer than one period whatever the duty cycle.
    assign edge_found = |(snap[7:1] & ~snap[8:2]);

    assign search_done = 32'(search_timer) + 1 >= SEARCH_WAIT;
    assign base_next = edge_found ? search_base : coarse;

    assign room_high = fine >= NEAR_HIGH && coarse != 6'd63;
    assign room_low = fine <= NEAR_LOW && coarse != 6'd0;

    function automatic logic [5:0] tracking_band(input logic [6:0] first);
        return first > 7'(STEP_BACK) ? 6'(first - 7'(STEP_BACK)) : 6'd0;
    endfunction

    // next state
    always_comb begin
        state_next     = state;
        coarse_next    = coarse;
        target         = fine;
        load           = 1'b0;
        clear          = 1'b0;
        seek           = 1'b0;
        run            = 1'b0;
        carry          = 1'b0;
        search_request = 1'b0;
        too_fast_event = 1'b0;
        too_slow_event = 1'b0;

        if (state == CLOSE) begin
            if (gates_closed) begin
                load  = 1'b1;
                clear = 1'b1;
                if (!enable) begin
                    state_next  = DISABLED;
                    coarse_next = 6'd0;
                    target      = 7'd0;
                end else if (bypass) begin
                    state_next  = BYPASS;
                    coarse_next = manual_coarse;
                    target      = manual_fine;
                end else if (preset_enable && !forced_search) begin
                    state_next  = TRACK;
                    coarse_next = preset_coarse;
                    target      = preset_fine;
                end else begin
                    state_next  = SEARCH;
                    coarse_next = 6'd0;
                    target      = 7'd0;
                end
            end
        end else if (restart || (!enable && state != DISABLED)) begin
            state_next = CLOSE;
        end else if (reference_lost && state != DISABLED && state != LOST) begin
            state_next = LOST;
        end else begin
            case (state)
                SEARCH: begin
                    if (bypass) begin
                        state_next = CLOSE;
                    end else if (search_done) begin
                        if (search_bit[6]) begin
                            if (edge_found) begin
                                state_next     = TOO_FAST;
                                too_fast_event = 1'b1;
                            end else begin
                                coarse_next = 6'd32;
                            end
                        end else if (!search_bit[0]) begin
                            coarse_next = base_next | search_bit[5:0] >> 1;
                        end else if (base_next == 6'd63) begin
                            state_next  = SLOW_CHECK;
                            coarse_next = 6'd63;
                            target      = 7'd127;
                            load        = 1'b1;
                        end else begin
                            state_next  = TRACK;
                            coarse_next = tracking_band(7'(base_next) + 7'd1);
                            target      = FINE_MID;
                            load        = 1'b1;
                            clear       = 1'b1;
                        end
                    end
                end

                SLOW_CHECK: begin
                    if (bypass) begin
                        state_next = CLOSE;
                    end else if (search_done) begin
                        if (edge_found) begin
                            state_next  = TRACK;
                            coarse_next = tracking_band(7'd64);
                            target      = FINE_MID;
                            load        = 1'b1;
                            clear       = 1'b1;
                        end else begin
                            state_next     = TOO_SLOW;
                            too_slow_event = 1'b1;
                        end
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
                    end else if ((room_high || room_low) && 32'(carry_count) + 1 >= CARRY_CYCLES) begin
                        // A carry moves the coarse code one band and the fine code back by
                        // the move learned at the last carry that way (the parameter until
                        // then). The learned move is only as good as the loop's settling
                        // after that carry and a drift that stays steady over the learning
                        // windows, and the fine curve differs from band to band, so tap 8 is
                        // not held to any bound here. Even an exact move leaves a step while
                        // vddl settles, because the bank acts at once.
                        carry       = 1'b1;
                        load        = 1'b1;
                        if (room_high) begin
                            coarse_next = coarse + 6'd1;
                            target      = fine > move_up ? fine - move_up : 7'd0;
                        end else begin
                            coarse_next = coarse - 6'd1;
                            target      = 7'd127 - fine > move_down ? fine + move_down : 7'd127;
                        end
                    end else begin
                        run = 1'b1;
                    end
                end

                HOLD: begin
                    if (bypass) state_next = manual_coarse == coarse ? BYPASS : CLOSE;
                    else if (!hold) state_next = TRACK;
                end

                BYPASS: begin
                    if (!bypass || manual_coarse != coarse) begin
                        state_next = CLOSE;
                    end else begin
                        seek   = 1'b1;
                        target = manual_fine;
                    end
                end

                // An input out of range is searched again now and then, because it may
                // come from a PLL that had not settled when the search ran.
                TOO_FAST, TOO_SLOW: begin
                    if (bypass || 32'(retry_timer) + 1 >= RETRY_CYCLES) state_next = CLOSE;
                end

                LOST: begin
                    if (!reference_lost) begin
                        if (bypass) state_next = BYPASS;
                        else if (resume) state_next = hold ? HOLD : TRACK;
                        else state_next = CLOSE;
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
    always_ff @(posedge clk) begin
        if (|oe || open_next) closing <= '0;
        else closing <= {closing[2:0], 1'b1};
    end

    assign gates_closed = closing[3];

    // codes have no reset, so a reset moves them only once the gates have closed
    always_ff @(posedge clk) coarse <= coarse_next;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= CLOSE;
            oe            <= '0;
            search_bit    <= '0;
            search_base   <= '0;
            search_timer  <= '0;
            retry_timer   <= '0;
            forced_search <= 1'b0;
            resume        <= 1'b0;
            decision_seen <= 1'b0;
            locked_before <= 1'b0;
        end else begin
            state         <= state_next;
            oe            <= open_next ? oe_mask : '0;
            locked_before <= locked;

            // search steps
            if (state == CLOSE) begin
                search_bit  <= 7'b100_0000;
                search_base <= '0;
            end else if (state == SEARCH && search_done) begin
                search_bit <= search_bit >> 1;
                if (!search_bit[6]) search_base <= base_next;
            end
            if ((state == SEARCH || state == SLOW_CHECK) && state_next == state && !search_done)
                search_timer <= search_timer + 8'd1;
            else
                search_timer <= '0;

            if ((state == TOO_FAST || state == TOO_SLOW) && state_next == state)
                retry_timer <= retry_timer + 10'd1;
            else
                retry_timer <= '0;

            if (search_request) forced_search <= 1'b1;
            else if (restart || (state == CLOSE && gates_closed)) forced_search <= 1'b0;

            if (state_next == LOST && state != LOST) resume <= state == TRACK || state == HOLD;

            // first decision after a reset, restart or loss is dropped
            if (state != TRACK && state != HOLD) decision_seen <= 1'b0;
            else if (run && (early || late)) decision_seen <= 1'b1;
        end
    end

    // The move is learned from the fine code before the carry (f0) and LEARN_CYCLES and
    // twice LEARN_CYCLES after it (f1, f2). The drift goes on in the direction of the
    // carry, so the second window's change is taken as the drift within the first:
    // move = f0 - 2 f1 + f2 after a step up, negated after a step down.
    assign learned = 9'(learn_from) - 9'(learn_middle) - 9'(learn_middle) + 9'(fine);
    assign move = learn_high ? learned : -learned;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            carry_count  <= '0;
            move_up      <= 7'(CARRY_MOVE_UP);
            move_down    <= 7'(CARRY_MOVE_DOWN);
            learn_timer  <= '0;
            learn_from   <= '0;
            learn_middle <= '0;
            learn_high   <= 1'b0;
        end else begin
            if (run && (room_high || room_low)) carry_count <= carry_count + 8'd1;
            else if (state != HOLD) carry_count <= '0;

            if (carry) begin
                learn_timer <= 8'(2 * LEARN_CYCLES);
                learn_from  <= fine;
                learn_high  <= room_high;
            end else if (state != TRACK && state != HOLD) begin
                learn_timer <= '0;
            end else if (run && learn_timer != 8'd0) begin
                learn_timer <= learn_timer - 8'd1;
                if (learn_timer == 8'(LEARN_CYCLES + 1)) learn_middle <= fine;
                if (learn_timer == 8'd1 && move > 9'sd0 && move < 9'sd128) begin
                    if (learn_high) move_up <= 7'(move);
                    else move_down <= 7'(move);
                end
            end
        end
    end

    assign early_kept = early && decision_seen;
    assign late_kept = late && decision_seen;
    assign track = state == TRACK;
    assign freeze = state == HOLD;

    // lock_lost, wrong_pattern, end_stop, lock_timeout, too_fast, too_slow
    assign events = {too_slow_event, too_fast_event, search_request && lock_timeout,
                     search_request && end_stop, search_request && wrong_pattern,
                     locked_before && !locked};

endmodule
