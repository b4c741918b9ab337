`timescale 1ps / 1ps

// Reset test of cacsam_logic: no unknown output, gates first, codes four cycles later
module cacsam_logic_reset_tb;

    localparam int PERIOD = 2000;

    logic              clk_logic = 1'b0;
    logic              rst_n = 1'b0;
    logic              early = 1'b0;
    logic              late = 1'b0;
    logic        [8:1] snap = 8'b0011_0000;
    logic        [5:0] preset_coarse = 6'd21;
    logic        [6:0] preset_fine = 7'd64;
    logic        [5:0] coarse;
    logic        [6:0] fine;
    logic        [7:1] m;
    logic       [15:1] u;
    logic        [8:1] oe;
    logic              locked;
    logic signed [9:0] a2;
    logic        [2:0] ki_index;

    int unknown_outputs = 0;
    int reset_errors = 0;

    cacsam_logic dut (.*);

    always #(PERIOD / 2) clk_logic = !clk_logic;

    // alternating decisions keep the loop quiet so it locks
    always @(posedge clk_logic) begin
        early <= #100 !early;
        late <= #100 early;
    end

    function automatic int count_unknown();
        logic [63:0] outputs;
        int count = 0;
        outputs = {coarse, fine, m, u, oe, locked, a2, ki_index};
        for (int bit_index = 0; bit_index < 6 + 7 + 7 + 15 + 8 + 1 + 10 + 3; bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) count++;
        return count;
    endfunction

    task automatic expect_codes(input logic [5:0] want_coarse, input logic [6:0] want_fine,
                                input string what);
        logic [7:1]  want_m;
        logic [15:1] want_u;
        for (int k = 1; k <= 7; k++) want_m[k] = k <= int'(want_fine) / 16;
        for (int k = 1; k <= 15; k++) want_u[k] = k <= int'(want_fine) % 16;
        if (coarse !== want_coarse || fine !== want_fine || m !== want_m || u !== want_u) begin
            $display("error: %s: coarse %0d fine %0d m %b u %b, expected %0d %0d", what,
                     coarse, fine, m, u, want_coarse, want_fine);
            reset_errors++;
        end
    endtask

    logic [5:0] held_coarse;
    logic [6:0] held_fine;

    initial begin
        // power-up reset
        repeat (8) @(posedge clk_logic);
        #300 rst_n = 1'b1;
        repeat (4) @(posedge clk_logic);
        #300;
        unknown_outputs += count_unknown();
        expect_codes(6'd21, 7'd64, "after power-up reset");

        // lock, then reset with the gates open
        repeat (60) @(posedge clk_logic);
        #300;
        if (!locked || oe !== 8'hff) begin
            $display("error: no lock before the second reset (locked %b oe %b)", locked, oe);
            reset_errors++;
        end
        preset_coarse = 6'd5;
        preset_fine = 7'd100;
        held_coarse = coarse;
        held_fine = fine;
        #200 rst_n = 1'b0;
        #1;
        if (oe !== 8'h00 || locked !== 1'b0) begin
            $display("error: oe %b locked %b just after reset", oe, locked);
            reset_errors++;
        end
        for (int edge_count = 1; edge_count <= 3; edge_count++) begin
            @(posedge clk_logic);
            #300 expect_codes(held_coarse, held_fine, $sformatf("edge %0d of reset", edge_count));
        end
        repeat (2) @(posedge clk_logic);
        #300 expect_codes(6'd5, 7'd100, "edge 5 of reset");
        unknown_outputs += count_unknown();

        // release again
        #200 rst_n = 1'b1;
        repeat (6) @(posedge clk_logic);
        #300;
        unknown_outputs += count_unknown();

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("reset_errors = %0d", reset_errors);
        if (unknown_outputs != 0 || reset_errors != 0) $fatal(1, "reset test failed");
        $display("reset_test_complete");
        $finish;
    end

endmodule
