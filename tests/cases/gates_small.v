/* a few kit cells in the form that Yosys writes */

(* top =  1  *)
module small(clk, rst_n, data, q, ready, spare);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  input [1:0] data;
  wire [1:0] data;
  output [1:0] q;
  wire [1:0] q;
  output ready;
  wire ready;
  output spare;
  wire spare;
  wire _0_;
  wire \stage.held[1] ;
  wire gated;
  wire high;
  sg13g2_lgcp_1 clock_gate (
    .GCLK(gated),
    .CLK(clk),
    .GATE(1'b1)
  );
  sg13g2_nand2_1 _1_ (
    .Y(_0_),
    .B(data[1]),
    .A(data[0])
  );
  sg13g2_dfrbpq_1 \stage.held[1]$_DFF_PN0_  (
    .CLK(gated),
    .D(_0_),
    .Q(\stage.held[1] ),
    .RESET_B(rst_n)
  );
  sg13g2_inv_1 _2_ (
    .A(\stage.held[1] ),
    .Y(q[1])
  );
  sg13g2_dfrbpq_1 _3_ (
    .CLK(gated),
    .D(1'b0),
    .Q(),
    .RESET_B(high)
  );
  sg13g2_tiehi _4_ (
    .L_HI(high)
  );
  sg13g2_tielo _5_ (
    .L_LO(spare)
  );
  sg13g2_fill_1 FILLER_0_0 ();
  sg13g2_decap_4 FILLER_0_1 ();
  assign q[0] = \stage.held[1] ;
  assign ready = _0_;
endmodule
