`timescale 1ns/1ps
// csr_nor4_1: Y = !(A | B | C | D).
module csr_nor4_1 (A, B, C, D, Y);
  input A, B, C, D;
  output Y;
  assign Y = ~(A | B | C | D);
  // specify: typ Liberty (char/lib/cellstickrouter_typ.lib) at input slew 0.0966 ns, load 0.0234 pF
  specify
    (A => Y) = (0.416, 0.118);
    (B => Y) = (0.410, 0.117);
    (C => Y) = (0.395, 0.114);
    (D => Y) = (0.369, 0.111);
  endspecify
endmodule
