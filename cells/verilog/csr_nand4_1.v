`timescale 1ns/1ps
// csr_nand4_1: Y = !(A & B & C & D).
module csr_nand4_1 (A, B, C, D, Y);
  input A, B, C, D;
  output Y;
  assign Y = ~(A & B & C & D);
  // specify: typ Liberty (char/lib/cellstickrouter_typ.lib) at input slew 0.0966 ns, load 0.0234 pF
  specify
    (A => Y) = (0.124, 0.263);
    (B => Y) = (0.128, 0.277);
    (C => Y) = (0.131, 0.285);
    (D => Y) = (0.133, 0.289);
  endspecify
endmodule
