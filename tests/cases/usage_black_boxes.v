// ------------------------------------------------------------------
// usage_black_boxes.v : four blocks that no library defines
// ------------------------------------------------------------------
module usage_black_boxes (clk, rst_n, a, q);
  input  clk;
  input  rst_n;
  input  a;
  output q;
  wire   w1;
  wire   w2;
  wire   w3;
  wire   w4;

  usage_box      box1 (.A(a),  .Y(w1));
  usage_box      box2 (.A(w1), .Y(w2));
  usage_box      box3 (.A(w2), .Y(w3));
  usage_box      box4 (.A(w3), .Y(w4));
  sg13g2_dfrbp_1 flop (.CLK(clk), .D(w4), .RESET_B(rst_n), .Q(q), .Q_N());
endmodule
