// ------------------------------------------------------------------
// clock_gate.v : flops behind a clock gate, a buffer, and none
// ------------------------------------------------------------------
module clock_gate (clk, strobe, rst_n, en, scan_en, d, q_gated, q_direct, q_buffered, q_stray);
  input  clk;
  input  strobe;
  input  rst_n;
  input  en;
  input  scan_en;
  input  d;
  output q_gated;
  output q_direct;
  output q_buffered;
  output q_stray;
  wire   gclk;
  wire   bclk;

  sg13g2_slgcp_1 gate     (.CLK(clk),    .GATE(en), .SCE(scan_en), .GCLK(gclk));
  sg13g2_buf_1   buffer   (.A(clk),      .X(bclk));
  sg13g2_dfrbp_1 gated    (.CLK(gclk),   .D(d), .RESET_B(rst_n), .Q(q_gated),    .Q_N());
  sg13g2_dfrbp_1 direct   (.CLK(clk),    .D(d), .RESET_B(rst_n), .Q(q_direct),   .Q_N());
  sg13g2_dfrbp_1 buffered (.CLK(bclk),   .D(d), .RESET_B(rst_n), .Q(q_buffered), .Q_N());
  sg13g2_dfrbp_1 stray    (.CLK(strobe), .D(d), .RESET_B(rst_n), .Q(q_stray),    .Q_N());
endmodule
