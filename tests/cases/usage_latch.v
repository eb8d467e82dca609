// ------------------------------------------------------------------
// usage_latch.v : one aged latch between ports
// ------------------------------------------------------------------
module usage_latch (en_n, rst_n, d, q);
  input  en_n;
  input  rst_n;
  input  d;
  output q;

  sg13g2_dllrq_1 latch (.D(d), .GATE_N(en_n), .RESET_B(rst_n), .Q(q));
endmodule
