`timescale 1ns/1ps
// csr_nor4_1: Y = !(A | B | C | D).
module csr_nor4_1 (A, B, C, D, Y);
  input A, B, C, D;
  output Y;
  assign Y = ~(A | B | C | D);
  // specify: typ Liberty (char/lib/cellstickrouter_typ.lib) at input slew 0.0966 ns, load 0.0234 pF
  specify
    (A => Y) = (0.412, 0.117);
    (B => Y) = (0.407, 0.116);
    (C => Y) = (0.392, 0.114);
    (D => Y) = (0.366, 0.110);
  endspecify
endmodule
