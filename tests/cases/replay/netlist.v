module cacsam_logic (clk_logic,
    early,
    locked,
    rst_n,
    count);
 input clk_logic;
 input early;
 output locked;
 input rst_n;
 output [1:0] count;

 wire _0_;
 wire _1_;
 wire _4_;

 INVx1_CASE _2_ (.A(count[0]),
    .Y(_0_));
 XOR2x1_CASE _3_ (.A(count[0]),
    .B(count[1]),
    .Y(_1_));
 DFFRx1_CASE \count[0]$_DFF_PN0_  (.CLK(clk_logic),
    .D(_0_),
    .Q(count[0]),
    .RESETN(rst_n));
 DFFRx1_CASE \count[1]$_DFF_PN0_  (.CLK(clk_logic),
    .D(_1_),
    .Q(count[1]),
    .RESETN(rst_n));
 DFFRx1_CASE \locked$_DFF_PN0_  (.CLK(clk_logic),
    .D(early),
    .Q(locked),
    .RESETN(rst_n));
 DFFRx1_CASE \monitor.clear_codes$_DFF_PP1_  (.CLK(clk_logic),
    .D(early),
    .Q(_4_),
    .RESETN(rst_n));
endmodule
