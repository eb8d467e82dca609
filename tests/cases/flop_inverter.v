// ------------------------------------------------------------------
// flop_inverter.v : flip-flop driving an inverter
// ------------------------------------------------------------------
module flop_inverter (clk, rst_n, d, q_n);
  input  clk;
  input  rst_n;
  input  d;
  output q_n;
  wire   q;

  sg13g2_dfrbp_1 flop   (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(q), .Q_N());
  sg13g2_inv_1   invert (.A(q), .Y(q_n));
endmodule
