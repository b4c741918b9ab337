module cacsam_logic (clk_hk,
    clk_logic,
    early,
    locked,
    snap);
 input clk_hk;
 input clk_logic;
 input early;
 output locked;
 input [2:1] snap;

 wire _01_;
 wire _02_;
 wire _03_;
 wire _04_;
 wire _05_;
 wire _06_;
 wire _10_;
 wire pulse;
 wire \filter.u[2] ;

 DFFHQNx1_ASAP7_75t_R \toggle$_DFF_P_  (.CLK(clk_logic),
    .D(_02_),
    .QN(_01_));
 INVx1_ASAP7_75t_R _07_ (.A(_01_),
    .Y(_02_));
 DFFHQx4_ASAP7_75t_R \pulse$_DFF_P_  (.CLK(clk_logic),
    .D(_03_),
    .Q(pulse));
 DFFASRHQNx1_ASAP7_75t_R \filter.u[1]$_DFFE_PN0P_  (.CLK(clk_logic),
    .D(_04_),
    .QN(_05_),
    .RESETN(early),
    .SETN(_06_));
 TIEHIx1_ASAP7_75t_R \filter.u[1]$_DFFE_PN0P__1  (.H(_06_));
 DFFHQx4_ASAP7_75t_R \filter.u[2]$_DFF_P_  (.CLK(clk_logic),
    .D(_05_),
    .Q(\filter.u[2] ));
 DFFHQNx1_ASAP7_75t_R \hk$_DFF_P_  (.CLK(clk_hk),
    .D(early),
    .QN(_04_));
 DFFHQNx1_ASAP7_75t_R \lost$_DFF_P_  (.CLK(clk_logic),
    .D(snap[1]),
    .QN(_03_));
 TIELOx1_ASAP7_75t_R _09_ (.L(_10_));
 AND2x2_ASAP7_75t_R _08_ (.A(pulse),
    .B(\filter.u[2] ),
    .Y(locked));
endmodule
