`timescale 1ps / 1ps

// Loss-of-reference monitor. clk_hk sends a toggle request into the clk_logic domain,
// which echoes it back through a synchroniser. A request left without an acknowledge
// for ACK_LIMIT clk_hk cycles means clk_logic, and so the reference, has stopped. The
// return counts once RETURN_HANDSHAKES requests have been answered, because the first
// answer after a stop can come from a request that was half-way through the
// synchroniser and proves only a single clk_logic edge. A loss that lasts LOSS_CLEAR
// clk_hk cycles clears the codes to minimum delay, because a code that stops tap 0 also
// stops clk_logic, and nothing on clk_logic can then move it. The code flops have no
// reset and can power up at such a code, so a loss before clk_logic has answered its first
// request since the chip reset clears them at once, a cycle after the loss is seen.
module cacsam_ref_monitor #(
    parameter int unsigned ACK_LIMIT         = 3,
    parameter int unsigned RETURN_HANDSHAKES = 2,
    parameter int unsigned LOSS_CLEAR        = 256
) (
    input  logic clk_hk,
    input  logic reset_hk_n,
    input  logic clk_logic,
    input  logic reset_logic_n,
    output logic lost_hk,
    output logic lost_logic,
    output logic clear_codes,
    output logic codes_cleared
);

    logic       request;
    logic       acknowledge;
    logic       acknowledge_hk;
    logic [1:0] waited;
    logic [1:0] answered;
    logic       lost_meta;
    logic       lost_set;
    logic [9:0] lost_count;
    logic       clear_set;
    logic       clear_meta;
    logic       answered_once;

    // request and time-out on clk_hk
    always_ff @(posedge clk_hk or negedge reset_hk_n) begin
        if (!reset_hk_n) begin
            request  <= 1'b0;
            waited   <= '0;
            answered <= '0;
            lost_hk  <= 1'b0;
            lost_set <= 1'b0;
        end else if (acknowledge_hk == request) begin
            request <= !request;
            waited  <= '0;
            if (lost_hk) begin
                if (32'(answered) + 1 >= RETURN_HANDSHAKES) begin
                    lost_hk  <= 1'b0;
                    lost_set <= 1'b0;
                    answered <= '0;
                end else begin
                    answered <= answered + 2'd1;
                end
            end
        end else if (32'(waited) + 1 >= ACK_LIMIT) begin
            lost_hk  <= 1'b1;
            lost_set <= 1'b1;
            answered <= '0;
        end else begin
            waited <= waited + 2'd1;
        end
    end

    // The first request goes out as a rise, so acknowledge_hk high is the first answer.
    always_ff @(posedge clk_hk or negedge reset_hk_n) begin
        if (!reset_hk_n) answered_once <= 1'b0;
        else if (acknowledge_hk) answered_once <= 1'b1;
    end

    // Long loss, or any loss before the first answer. With clk_logic stopped no output edge
    // passes and oe is still in reset, so the early clear moves no code under an open output.
    always_ff @(posedge clk_hk or negedge reset_hk_n) begin
        if (!reset_hk_n) begin
            lost_count <= '0;
            clear_set  <= 1'b0;
        end else if (!lost_hk) begin
            lost_count <= '0;
            clear_set  <= 1'b0;
        end else if (!answered_once || 32'(lost_count) + 1 >= LOSS_CLEAR) begin
            clear_set <= 1'b1;
        end else begin
            lost_count <= lost_count + 10'd1;
        end
    end

    // echo on clk_logic
    cacsam_sync request_sync (
        .clk  (clk_logic),
        .rst_n(reset_logic_n),
        .d    (request),
        .q    (acknowledge)
    );

    cacsam_sync acknowledge_sync (
        .clk  (clk_hk),
        .rst_n(reset_hk_n),
        .d    (acknowledge),
        .q    (acknowledge_hk)
    );

    // The loss sets the clk_logic copy asynchronously, since clk_logic is stopped when
    // it happens, so the first edges after the return already see it. Its release is
    // synchronised like a reset. lost_set is a copy of lost_hk that drives nothing but
    // this set, to keep the asynchronous net apart from clk_hk logic. The chip reset
    // clears both flops on the clk_logic edges that release reset_logic_n, and lost_set
    // is low by then, because reset_hk_n clears it at once. The flops take the reset
    // synchronously because the loss is their one asynchronous control.
    /* verilator lint_off SYNCASYNCNET */
    always_ff @(posedge clk_logic or posedge lost_set) begin
        if (lost_set) begin
            lost_meta  <= 1'b1;
            lost_logic <= 1'b1;
        end else if (!reset_logic_n) begin
            lost_meta  <= 1'b0;
            lost_logic <= 1'b0;
        end else begin
            lost_meta  <= 1'b0;
            lost_logic <= lost_meta;
        end
    end

    // The clear is set and released like the loss. clear_codes drives the asynchronous
    // clears of the codes and codes_cleared, an equal copy, tells the sequencer.
    always_ff @(posedge clk_logic or posedge clear_set) begin
        if (clear_set) begin
            clear_meta    <= 1'b1;
            clear_codes   <= 1'b1;
            codes_cleared <= 1'b1;
        end else if (!reset_logic_n) begin
            clear_meta    <= 1'b0;
            clear_codes   <= 1'b0;
            codes_cleared <= 1'b0;
        end else begin
            clear_meta    <= 1'b0;
            clear_codes   <= clear_meta;
            codes_cleared <= clear_meta;
        end
    end
    /* verilator lint_on SYNCASYNCNET */

endmodule
