// ------------------------------------------------------------------
// usage_gates.v : kit gates only, no Undac cell
// ------------------------------------------------------------------
module usage_gates (a, b, y);
  input  a;
  input  b;
  output y;
  wire   x;

  sg13g2_xor2_1  mix  (.A(a), .B(b), .X(x));
  sg13g2_nand2_1 gate (.A(x), .B(a), .Y(y));
endmodule
