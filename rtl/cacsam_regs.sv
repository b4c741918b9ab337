`timescale 1ps / 1ps

// APB registers on clk_hk and their crossing into clk_logic. One toggle handshake
// carries the whole configuration into clk_logic and brings the status back: clk_logic
// takes the configuration when it sees a new request and answers with its status, and
// neither side changes its bundle until the other has taken it. A stopped clk_logic
// only stalls the handshake, and the status then shows the last values that crossed.
module cacsam_regs (
    input  logic        clk_hk,
    input  logic        reset_hk_n,
    input  logic        clk_logic,
    input  logic        reset_logic_n,

    // APB
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    // clk_hk side
    input  logic        reference_lost,

    // configuration on clk_logic
    output logic        enable,
    output logic        hold,
    output logic        bypass,
    output logic        preset_enable,
    output logic        restart,
    output logic [5:0]  manual_coarse,
    output logic [6:0]  manual_fine,
    output logic [9:0]  manual_trk,
    output logic [5:0]  preset_coarse,
    output logic [6:0]  preset_fine,
    output logic [9:0]  preset_trk,
    output logic [7:0]  oe_mask,

    // status on clk_logic
    input  logic        locked,
    input  logic        too_fast,
    input  logic        too_slow,
    input  logic        outputs_open,
    input  logic [3:0]  state,
    input  logic [5:0]  coarse,
    input  logic [6:0]  fine,
    input  logic [9:0]  trk,
    input  logic [6:0]  events
);

    localparam logic [31:0] ID = 32'hCAC5_0001;

    typedef struct packed {
        logic       enable;
        logic       hold;
        logic       bypass;
        logic       preset_enable;
        logic       restart_toggle;
        logic [5:0] manual_coarse;
        logic [6:0] manual_fine;
        logic [9:0] manual_trk;
        logic [5:0] preset_coarse;
        logic [6:0] preset_fine;
        logic [9:0] preset_trk;
        logic [7:0] oe_mask;
    } config_t;

    typedef struct packed {
        logic       locked;
        logic       too_fast;
        logic       too_slow;
        logic       outputs_open;
        logic [3:0] state;
        logic [5:0] coarse;
        logic [6:0] fine;
        logic [9:0] trk;
        logic [6:0] events;
    } status_t;

    // enable, hold, bypass, preset_enable, restart, MANUAL, PRESET, OUTPUT_ENABLE
    localparam config_t CONFIG_RESET = {1'b1, 1'b0, 1'b0, 1'b0, 1'b0, 6'd0, 7'd0, 10'd0, 6'd0, 7'd64, 10'd0, 8'hff};

    config_t registers;
    config_t config_hk;
    config_t config_logic;
    status_t status_logic;
    status_t status_hk;
    logic    [7:0] sticky;
    logic          lost_before;
    logic          request;
    logic          request_logic;
    logic          acknowledge;
    logic          acknowledge_hk;
    logic          restart_seen;
    logic    [6:0] events_pending;
    logic          access;
    logic          write;
    logic          mapped;
    logic    [7:0] events_hk;

    // APB decode
    assign access = psel && penable;
    assign write = access && pwrite;
    assign mapped = paddr[1:0] == 2'b00 && paddr[7:5] == 3'b000;
    assign pready = 1'b1;
    assign pslverr = access && !mapped;

    // registers
    always_ff @(posedge clk_hk or negedge reset_hk_n) begin
        if (!reset_hk_n) begin
            registers <= CONFIG_RESET;
        end else if (write && mapped) begin
            case (paddr[4:2])
                3'd1: begin
                    registers.enable        <= pwdata[0];
                    registers.hold          <= pwdata[1];
                    registers.bypass        <= pwdata[2];
                    registers.preset_enable <= pwdata[3];
                    if (pwdata[4]) registers.restart_toggle <= !registers.restart_toggle;
                end
                3'd2: begin
                    registers.manual_coarse <= pwdata[5:0];
                    registers.manual_fine   <= pwdata[14:8];
                    registers.manual_trk    <= pwdata[25:16];
                end
                3'd3: begin
                    registers.preset_coarse <= pwdata[5:0];
                    registers.preset_fine   <= pwdata[14:8];
                    registers.preset_trk    <= pwdata[25:16];
                end
                3'd4: registers.oe_mask <= pwdata[7:0];
                default: ;
            endcase
        end
    end

    // sticky events, a new event wins over a clear in the same cycle
    assign events_hk = {status_hk.events[6:1], reference_lost && !lost_before, status_hk.events[0]};

    always_ff @(posedge clk_hk or negedge reset_hk_n) begin
        if (!reset_hk_n) begin
            sticky      <= '0;
            lost_before <= 1'b0;
        end else begin
            lost_before <= reference_lost;
            if (write && mapped && paddr[4:2] == 3'd7) sticky <= (sticky & ~pwdata[7:0]) | events_hk;
            else sticky <= sticky | events_hk;
        end
    end

    // read back
    always_comb begin
        prdata = '0;
        if (psel && !pwrite && mapped) begin
            case (paddr[4:2])
                3'd0: prdata = ID;
                3'd1: prdata = {28'd0, registers.preset_enable, registers.bypass, registers.hold, registers.enable};
                3'd2: prdata = {6'd0, registers.manual_trk, 1'd0, registers.manual_fine, 2'd0, registers.manual_coarse};
                3'd3: prdata = {6'd0, registers.preset_trk, 1'd0, registers.preset_fine, 2'd0, registers.preset_coarse};
                3'd4: prdata = {24'd0, registers.oe_mask};
                3'd5: prdata = {20'd0, status_hk.state, 3'd0,
                                status_hk.outputs_open && !reference_lost, status_hk.too_slow,
                                status_hk.too_fast, reference_lost, status_hk.locked && !reference_lost};
                3'd6: prdata = {6'd0, status_hk.trk, 1'd0, status_hk.fine, 2'd0, status_hk.coarse};
                3'd7: prdata = {24'd0, sticky};
                default: ;
            endcase
        end
    end

    // Handshake, clk_hk side. Once the last request is answered, the answer's status is
    // taken and the next configuration goes out with a new request. The event field of
    // a status is valid for exactly the one cycle in which it is taken.
    always_ff @(posedge clk_hk or negedge reset_hk_n) begin
        if (!reset_hk_n) begin
            request   <= 1'b0;
            config_hk <= CONFIG_RESET;
            status_hk <= '0;
        end else if (acknowledge_hk == request) begin
            request   <= !request;
            config_hk <= registers;
            status_hk <= status_logic;
        end else begin
            status_hk.events <= '0;
        end
    end

    cacsam_sync config_request_sync (
        .clk  (clk_logic),
        .rst_n(reset_logic_n),
        .d    (request),
        .q    (request_logic)
    );

    cacsam_sync config_acknowledge_sync (
        .clk  (clk_hk),
        .rst_n(reset_hk_n),
        .d    (acknowledge),
        .q    (acknowledge_hk)
    );

    // Handshake, clk_logic side. Events are gathered between answers so none is lost.
    always_ff @(posedge clk_logic or negedge reset_logic_n) begin
        if (!reset_logic_n) begin
            acknowledge    <= 1'b0;
            config_logic   <= CONFIG_RESET;
            status_logic   <= '0;
            events_pending <= '0;
            restart_seen   <= 1'b0;
            restart        <= 1'b0;
        end else begin
            restart <= 1'b0;
            if (request_logic != acknowledge) begin
                acknowledge    <= request_logic;
                config_logic   <= config_hk;
                status_logic   <= {locked, too_fast, too_slow, outputs_open, state, coarse, fine, trk,
                                    events_pending | events};
                events_pending <= '0;
                restart_seen   <= config_hk.restart_toggle;
                restart        <= config_hk.restart_toggle != restart_seen;
            end else begin
                events_pending <= events_pending | events;
            end
        end
    end

    assign enable        = config_logic.enable;
    assign hold          = config_logic.hold;
    assign bypass        = config_logic.bypass;
    assign preset_enable = config_logic.preset_enable;
    assign manual_coarse = config_logic.manual_coarse;
    assign manual_fine   = config_logic.manual_fine;
    assign manual_trk    = config_logic.manual_trk;
    assign preset_coarse = config_logic.preset_coarse;
    assign preset_fine   = config_logic.preset_fine;
    assign preset_trk    = config_logic.preset_trk;
    assign oe_mask       = config_logic.oe_mask;

    logic unused;
    assign unused = ^{config_logic.restart_toggle, pwdata[31:26], pwdata[15]};

endmodule
