`timescale 1ps / 1ps

// Reset test of cacsam_logic on both clocks: no unknown output, gates first, codes four cycles later,
// a long loss that clears the codes without a reset, and codes that stop clk_logic at the release

module cacsam_logic_reset_tb;

    localparam int PERIOD = 2000;
    localparam int HK_PERIOD = 20000;
    // synchronised release, first request, three cycles without an answer, then the clear
    localparam int CLEAR_HK_CYCLES = 8;
    // above every code that the search and placement reach (63 + PLACE_TARGET)
    localparam int STOP_LIMIT = 959;
    localparam realtime LOCK_LIMIT = 3.0e6;

    logic        clk_logic = 1'b0;
    logic        clk_hk = 1'b0;
    logic        rst_n = 1'b0;
    logic        early = 1'b0;
    logic        late = 1'b0;
    logic [8:1]  snap;
    logic        psel = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite = 1'b0;
    logic [7:0]  paddr = 8'h00;
    logic [31:0] pwdata = 32'h0;
    logic [31:0] prdata;
    logic        pready;
    logic        pslverr;
    logic [5:0]  coarse;
    logic [7:1]  m;
    logic [15:1] u;
    logic [8:1]  oe;
    logic [9:0]  trk;
    logic        trk_fast;
    logic        locked;

    int unknown_outputs = 0;
    int reset_errors = 0;

    cacsam_logic dut (.*);

    logic reference_on = 1'b1;
    logic stop_line = 1'b0;
    logic codes_stop;

    // with stop_line, codes above STOP_LIMIT stop tap 0 and so clk_logic
    assign codes_stop = stop_line && int'(coarse) + int'(trk) > STOP_LIMIT;

    always #(PERIOD / 2) clk_logic = reference_on && !codes_stop && !clk_logic;
    always #(HK_PERIOD / 2) clk_hk = !clk_hk;

    // The line is longer than one period from band 20 on whatever the DAC, so the placement
    // raises the DAC to its target at band 20, and tracking starts from band 18, where the lock
    // pattern holds.
    assign snap = coarse >= 6'd20 ? 8'b0111_0000 : 8'b1111_0000;

    // alternating decisions keep the loop quiet so it locks
    always @(posedge clk_logic) begin
        early <= #100 !early;
        late <= #100 early;
    end

    function automatic int count_unknown();
        logic [105:0] outputs;
        int count = 0;
        outputs = {prdata, pready, pslverr, coarse, m, u, oe, trk, trk_fast, locked, dut.filter.fine};
        for (int bit_index = 0; bit_index < 106; bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) count++;
        return count;
    endfunction

    task automatic expect_codes(input logic [5:0] want_coarse, input logic [6:0] want_fine,
                                input logic [9:0] want_trk, input string what);
        logic [7:1]  want_m;
        logic [15:1] want_u;
        for (int k = 1; k <= 7; k++) want_m[k] = k <= int'(want_fine) / 16;
        for (int k = 1; k <= 15; k++) want_u[k] = k <= int'(want_fine) % 16;
        if (coarse !== want_coarse || dut.filter.fine !== want_fine || m !== want_m || u !== want_u
            || trk !== want_trk) begin
            $display("error: %s: coarse %0d fine %0d m %b u %b trk %0d, expected %0d %0d %0d", what,
                     coarse, dut.filter.fine, m, u, trk, want_coarse, want_fine, want_trk);
            reset_errors++;
        end
    endtask

    task automatic apb_read(input logic [7:0] address, output logic [31:0] data, output logic error);
        @(negedge clk_hk);
        psel = 1'b1;
        pwrite = 1'b0;
        paddr = address;
        @(negedge clk_hk);
        penable = 1'b1;
        #1;
        unknown_outputs += count_unknown();
        data = prdata;
        error = pslverr;
        if (pready !== 1'b1) begin
            $display("error: pready %b in the access phase", pready);
            reset_errors++;
        end
        @(negedge clk_hk);
        psel = 1'b0;
        penable = 1'b0;
    endtask

    logic [5:0]  held_coarse;
    logic [6:0]  held_fine;
    logic [9:0]  held_trk;

    // The coarse code steps to 0 by at most two codes an edge, one edge after the fine code
    // and the DAC code have gone to 0.
    task automatic expect_staircase(input logic [5:0] from_coarse, input string what);
        logic [5:0] last_coarse;
        last_coarse = from_coarse;
        for (int edge_count = 0; edge_count < 40 && last_coarse != 6'd0; edge_count++) begin
            @(posedge clk_logic);
            #300;
            if (coarse > last_coarse || last_coarse - coarse > 6'd2 || dut.filter.fine !== 7'd0 || trk !== 10'd0
                || trk_fast !== 1'b1 || oe !== 8'h00) begin
                $display("error: %s: coarse %0d after %0d, fine %0d trk %0d trk_fast %b oe %b", what, coarse,
                         last_coarse, dut.filter.fine, trk, trk_fast, oe);
                reset_errors++;
            end
            last_coarse = coarse;
        end
        if (last_coarse != 6'd0) begin
            $display("error: %s: coarse still %0d", what, last_coarse);
            reset_errors++;
        end
    endtask
    // clk_logic has not answered since the release, so the monitor clears the codes from
    // clk_hk within CLEAR_HK_CYCLES, with every output still gated
    task automatic expect_early_clear(input string what);
        int hk_edges;
        hk_edges = 0;
        while (hk_edges < CLEAR_HK_CYCLES && (coarse !== 6'd0 || trk !== 10'd0)) begin
            @(posedge clk_hk);
            #300;
            hk_edges++;
        end
        if (coarse === 6'd0 && trk === 10'd0)
            $display("%s: codes cleared %0d clk_hk edges after the release", what, hk_edges);
        expect_codes(6'd0, 7'd0, 10'd0, what);
        if (trk_fast !== 1'b1 || oe !== 8'h00 || locked !== 1'b0) begin
            $display("error: %s: trk_fast %b oe %b locked %b after the clear", what, trk_fast, oe, locked);
            reset_errors++;
        end
    endtask

    logic [31:0] data;
    logic        error;
    realtime     released;

    initial begin
        // power-up reset on both clocks
        #(3 * HK_PERIOD);
        unknown_outputs += count_unknown();
        expect_codes(6'd0, 7'd0, 10'd0, "during power-up reset");
        if (trk_fast !== 1'b1) begin
            $display("error: trk_fast %b during the power-up reset", trk_fast);
            reset_errors++;
        end
        rst_n = 1'b1;
        #(3 * HK_PERIOD);
        unknown_outputs += count_unknown();

        // registers answer, unmapped addresses fail
        apb_read(8'h00, data, error);
        if (data !== 32'hCAC5_0001 || error !== 1'b0) begin
            $display("error: ID read %h pslverr %b", data, error);
            reset_errors++;
        end
        apb_read(8'h40, data, error);
        if (data !== 32'h0 || error !== 1'b1) begin
            $display("error: unmapped read %h pslverr %b", data, error);
            reset_errors++;
        end

        // search, placement, tracking and lock by themselves
        repeat (700) @(posedge clk_logic);
        #300;
        unknown_outputs += count_unknown();
        if (!locked || oe !== 8'hff || coarse !== 6'd18 || trk !== dut.sequencer.PLACE_TOP || trk_fast !== 1'b0) begin
            $display("error: no lock before the second reset (locked %b oe %b coarse %0d trk %0d trk_fast %b)",
                     locked, oe, coarse, trk, trk_fast);
            reset_errors++;
        end
        apb_read(8'h14, data, error);
        if (data[0] !== 1'b1 || data[4] !== 1'b1 || data[11:8] !== 4'd3) begin
            $display("error: STATUS %h in lock", data);
            reset_errors++;
        end

        // reset with the gates open
        @(posedge clk_logic);
        #200;
        held_coarse = coarse;
        held_fine = dut.filter.fine;
        held_trk = trk;
        rst_n = 1'b0;
        #1;
        if (oe !== 8'h00 || locked !== 1'b0) begin
            $display("error: oe %b locked %b just after reset", oe, locked);
            reset_errors++;
        end
        for (int edge_count = 1; edge_count <= 4; edge_count++) begin
            @(posedge clk_logic);
            #300 expect_codes(held_coarse, held_fine, held_trk, $sformatf("edge %0d of reset", edge_count));
        end
        @(posedge clk_logic);
        #300 expect_codes(held_coarse, 7'd0, 10'd0, "edge 5 of reset");
        expect_staircase(held_coarse, "reset");
        unknown_outputs += count_unknown();

        // release again and lock
        #(2 * HK_PERIOD) rst_n = 1'b1;
        #(3 * HK_PERIOD);
        unknown_outputs += count_unknown();
        apb_read(8'h18, data, error);
        repeat (700) @(posedge clk_logic);
        #300;
        if (!locked) begin
            $display("error: no lock after the second release");
            reset_errors++;
        end

        // stop the reference: clk_hk gates the outputs on its own
        @(negedge clk_logic) reference_on = 1'b0;
        #(5 * HK_PERIOD);
        unknown_outputs += count_unknown();
        apb_read(8'h14, data, error);
        if (oe !== 8'h00 || locked !== 1'b0 || data[1:0] !== 2'b10) begin
            $display("error: oe %b locked %b STATUS %h with the reference stopped", oe, locked, data);
            reset_errors++;
        end

        // Reset and release with the reference stopped: the codes hold through the reset and
        // clear soon after the release, and the return then searches from minimum delay.
        held_coarse = coarse;
        held_fine = dut.filter.fine;
        held_trk = trk;
        rst_n = 1'b0;
        #(3 * HK_PERIOD);
        unknown_outputs += count_unknown();
        expect_codes(held_coarse, held_fine, held_trk, "reset with the reference stopped");
        rst_n = 1'b1;
        expect_early_clear("release with the reference stopped");
        #(2 * HK_PERIOD);
        unknown_outputs += count_unknown();
        apb_read(8'h00, data, error);
        reference_on = 1'b1;
        repeat (5) @(posedge clk_logic);
        #300 expect_codes(6'd0, 7'd0, 10'd0, "edge 5 after the reference returns");
        unknown_outputs += count_unknown();
        repeat (800) @(posedge clk_logic);
        #300;
        unknown_outputs += count_unknown();
        if (!locked || oe !== 8'hff) begin
            $display("error: no lock after the reference returned (locked %b oe %b)", locked, oe);
            reset_errors++;
        end

        // A stop of 6 us clears the codes from clk_hk, and the loop searches and locks again on
        // the return, with no reset.
        @(negedge clk_logic) reference_on = 1'b0;
        #6us;
        unknown_outputs += count_unknown();
        expect_codes(6'd0, 7'd0, 10'd0, "6 us into a stop");
        if (oe !== 8'h00 || trk_fast !== 1'b1) begin
            $display("error: oe %b trk_fast %b 6 us into a stop", oe, trk_fast);
            reset_errors++;
        end
        reference_on = 1'b1;
        repeat (900) @(posedge clk_logic);
        #300;
        unknown_outputs += count_unknown();
        if (!locked || oe !== 8'hff || coarse !== 6'd18) begin
            $display("error: no lock after the long stop (locked %b oe %b coarse %0d)", locked, oe, coarse);
            reset_errors++;
        end

        // Codes that power up at a code that stops tap 0, loaded here with the clock stopped and
        // the reset held. Nothing on clk_logic can move them, so only the early clear starts
        // the loop.
        @(negedge clk_logic) reference_on = 1'b0;
        rst_n = 1'b0;
        stop_line = 1'b1;
        #(2 * HK_PERIOD + PERIOD / 4);
        dut.sequencer.coarse = 6'd63;
        dut.sequencer.coarse_target = 6'd63;
        dut.sequencer.trk = 10'd1022;
        dut.sequencer.trk_fast = 1'b0;
        dut.filter.fine = 7'd127;
        dut.filter.accumulator = {7'd127, 6'd0};
        dut.therm.m = 7'h7f;
        dut.therm.u = 15'h7fff;
        #1 reference_on = 1'b1;
        #(3 * HK_PERIOD);
        unknown_outputs += count_unknown();
        expect_codes(6'd63, 7'd127, 10'd1022, "power-up code that stops tap 0");
        if (!codes_stop || clk_logic !== 1'b0) begin
            $display("error: clk_logic %b runs at the power-up code", clk_logic);
            reset_errors++;
        end
        rst_n = 1'b1;
        released = $realtime;
        expect_early_clear("release at a power-up code that stops tap 0");
        while (locked !== 1'b1 && $realtime - released < LOCK_LIMIT) @(posedge clk_hk);
        $display("lock %0.3f us after the release at a power-up code that stops tap 0", ($realtime - released) / 1e6);
        repeat (100) @(posedge clk_logic);
        #300;
        unknown_outputs += count_unknown();
        if (!locked || oe !== 8'hff || coarse !== 6'd18 || $realtime - released > LOCK_LIMIT + 100 * PERIOD) begin
            $display("error: no lock within 3 us of the release at the power-up code (locked %b oe %b coarse %0d)",
                     locked, oe, coarse);
            reset_errors++;
        end

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("reset_errors = %0d", reset_errors);
        $display("reset_test_complete");
        if (unknown_outputs != 0 || reset_errors != 0) $fatal(1, "reset test failed");
        $finish;
    end

endmodule
