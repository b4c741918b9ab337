`timescale 1ps / 1ps

// cacsam_logic as ngspice's d_cosim sees it, with preset codes and a start-up clock
module cacsam_cosim #(
    parameter int unsigned PRESET_COARSE = 0,
    parameter int unsigned PRESET_FINE   = 64,
    // Boot edges run the logic's reset and preset load on a clock of our own in the first
    // few hundred ps, so a short transistor run starts already tracking from the presets.
    // With 0 the logic sees the divider's clock and the reset pin from time zero.
    parameter int unsigned BOOT_EDGES    = 6,
    parameter int unsigned BOOT_PERIOD   = 40,
    // Hold every output enable open, as in lock, for runs shorter than the lock window
    parameter bit          OE_OPEN       = 1'b0,
    // Keep early and late from the logic until this time (ps), so a run can hold a known error first
    parameter int unsigned HOLD_PS       = 0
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
    output logic [6:0]  fine,
    output logic        locked
);

    logic       boot_clock = 1'b0;
    logic       boot_reset_n = 1'b1;
    logic       boot_done = 1'b0;
    logic       use_divider = 1'b0;
    logic       decisions_open = 1'b0;
    logic       clock;
    logic [8:1] logic_oe;

    // start-up clock
    initial begin
        // A reset asserted by the initialiser would make no negedge, so pulse it here
        if (BOOT_EDGES > 0) begin
            #1 boot_reset_n = 1'b0;
            #(BOOT_PERIOD / 4) boot_reset_n = 1'b1;
            repeat (BOOT_EDGES) begin
                #(BOOT_PERIOD / 2) boot_clock = 1'b1;
                #(BOOT_PERIOD / 2) boot_clock = 1'b0;
            end
        end
        boot_reset_n = 1'b1;
        boot_done = 1'b1;
    end

    initial #(HOLD_PS) decisions_open = 1'b1;

    // Hand over to the divider only while its clock is low, so the switch makes no edge
    always @(boot_done or clk_logic) begin
        if (boot_done && clk_logic === 1'b0) use_divider = 1'b1;
    end

    assign clock = use_divider ? clk_logic : boot_clock;

    cacsam_logic core (
        .clk_logic    (clock),
        .rst_n        (use_divider ? rst_n : boot_reset_n),
        .early        (use_divider && decisions_open && early),
        .late         (use_divider && decisions_open && late),
        .snap         (snap),
        .preset_coarse(6'(PRESET_COARSE)),
        .preset_fine  (7'(PRESET_FINE)),
        .coarse       (coarse),
        .fine         (fine),
        .m            (m),
        .u            (u),
        .oe           (logic_oe),
        .locked       (locked),
        .a2           (),
        .ki_index     ()
    );

    assign oe = OE_OPEN ? '1 : logic_oe;

endmodule
