// ------------------------------------------------------------------
// two_flops.v : two flip-flops in series
// ------------------------------------------------------------------
module two_flops (clk, rst_n, d, q);
  input  clk;
  input  rst_n;
  input  d;
  output q;
  wire   mid;

  sg13g2_dfrbp_1 first  (.CLK(clk), .D(d),   .RESET_B(rst_n), .Q(mid), .Q_N());
  sg13g2_dfrbp_1 second (.CLK(clk), .D(mid), .RESET_B(rst_n), .Q(q),   .Q_N());
endmodule
