// a few kit cells in the form of the kit's Verilog, with the parts Yosys cannot read

`timescale 1ns/10ps
`celldefine
module sg13g2_buf_1 (X, A);

	output X;
	input A;

	buf (X, A);

	specify
		(A => X) = (0.0,0.0);
	endspecify
endmodule
`endcelldefine

`celldefine
module sg13g2_inv_1 (Y, A);

	output Y;
	input A;

	not (Y, A);

	specify
		ifnone (A => Y) = (0.0,0.0);
	endspecify
endmodule
`endcelldefine

`celldefine
module sg13g2_lgcp_1 (GCLK, CLK, GATE);

	output GCLK;
	input CLK, GATE;
	reg notifier;

	ihp_latch_n (int_fwire_l, notifier, CLK, GATE);
	and (GCLK, int_fwire_l, CLK);
endmodule
`endcelldefine

`celldefine
module sg13g2_nand2_1 (Y, A, B);

	output Y;
	input A, B;

	nand (Y, A, B);

	specify
		(A => Y) = (0.0,0.0);
		(B => Y) = (0.0,0.0);
	endspecify
endmodule
`endcelldefine

`celldefine
module sg13g2_dfrbpq_1 (Q, CLK, D, RESET_B);

	output Q;
	input CLK, D, RESET_B;
	reg notifier;

	ihp_dff_r (int_fwire_IQ, notifier, CLK, D, int_fwire_r, 1'b0);
	buf (Q, int_fwire_IQ);
endmodule
`endcelldefine

`celldefine
module sg13g2_tiehi (L_HI);

	output L_HI;

	assign L_HI = 1'b1;
endmodule
`endcelldefine

`celldefine
module sg13g2_tielo (L_LO);

	output L_LO;

	assign L_LO = 1'b0;
endmodule
`endcelldefine

`celldefine
module sg13g2_fill_1 ();

	specify
	endspecify
endmodule
`endcelldefine

`celldefine
module sg13g2_decap_4 ();

	specify
	endspecify
endmodule
`endcelldefine
