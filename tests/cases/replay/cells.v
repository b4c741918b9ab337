// Small cell models for the replay tests, written in the style of the kit's own
`timescale 1ns/10ps
`celldefine
module INVx1_CASE (Y, A);
	output Y;
	input A;
	not (Y, A);
	specify
		(A => Y) = 0;
	endspecify
endmodule
`endcelldefine

`timescale 1ns/10ps
`celldefine
module XOR2x1_CASE (Y, A, B);
	output Y;
	input A, B;
	xor (Y, A, B);
	specify
		ifnone (A => Y) = 0;
		ifnone (B => Y) = 0;
	endspecify
endmodule
`endcelldefine

`timescale 1ns/10ps
`celldefine
module DFFRx1_CASE (Q, D, RESETN, CLK);
	output reg Q;
	input D, RESETN, CLK;
	always @(posedge CLK or negedge RESETN)
		if (!RESETN) Q <= 1'b0;
		else Q <= D;
	specify
		if (CLK)
			(negedge RESETN => (Q+:1'b0)) = 0;
		ifnone (negedge RESETN => (Q+:1'b0)) = 0;
		(posedge CLK => (Q+:D)) = 0;
	endspecify
endmodule
`endcelldefine
