`timescale 1ns/1ps
// csr_nand4_1: Y = !(A & B & C & D).
module csr_nand4_1 (A, B, C, D, Y);
  input A, B, C, D;
  output Y;
  assign Y = ~(A & B & C & D);
  // specify: typ Liberty (char/lib/cellstickrouter_typ.lib) at input slew 0.0966 ns, load 0.0234 pF
  specify
    (A => Y) = (0.125, 0.266);
    (B => Y) = (0.129, 0.279);
    (C => Y) = (0.132, 0.288);
    (D => Y) = (0.134, 0.292);
  endspecify
endmodule
