// ------------------------------------------------------------------
// usage_mixed.v : aged flip-flop and latch between kit gates
// ------------------------------------------------------------------
module usage_mixed (clk, rst_n, a, b, en_n, q, y);
  input  clk;
  input  rst_n;
  input  a;
  input  b;
  input  en_n;
  output q;
  output y;
  wire   d;
  wire   q1;
  wire   q1_n;

  sg13g2_xor2_1  mix   (.A(a), .B(b), .X(d));
  sg13g2_dfrbp_1 flop  (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(q1), .Q_N(q1_n));
  sg13g2_nand2_1 gate  (.A(q1), .B(a), .Y(y));
  sg13g2_dllrq_1 latch (.D(q1_n), .GATE_N(en_n), .RESET_B(rst_n), .Q(q));
endmodule
