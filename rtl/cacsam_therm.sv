`timescale 1ps / 1ps

// Fine code to the header's thermometer lines, registered
module cacsam_therm (
    input  logic        clk,
    input  logic        clear_codes,
    input  logic [6:0]  fine,
    output logic [7:1]  m,
    output logic [15:1] u
);

    logic [7:1]  m_next;
    logic [15:1] u_next;
    logic [2:0]  sixteens;
    logic [3:0]  units;

    assign sixteens = fine[6:4];
    assign units = fine[3:0];

    always_comb begin
        for (int k = 1; k <= 7; k++) m_next[k] = (k <= int'(sixteens));
        for (int k = 1; k <= 15; k++) u_next[k] = (k <= int'(units));
    end

    always_ff @(posedge clk or posedge clear_codes) begin
        if (clear_codes) begin
            m <= '0;
            u <= '0;
        end else begin
            m <= m_next;
            u <= u_next;
        end
    end

endmodule
