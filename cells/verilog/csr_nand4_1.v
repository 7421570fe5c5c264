`timescale 1ns/1ps
// csr_nand4_1: Y = !(A & B & C & D). Placeholder delays.
module csr_nand4_1 (A, B, C, D, Y);
  input A, B, C, D;
  output Y;
  assign Y = ~(A & B & C & D);
  specify
    (A => Y) = (0.1, 0.1);
    (B => Y) = (0.1, 0.1);
    (C => Y) = (0.1, 0.1);
    (D => Y) = (0.1, 0.1);
  endspecify
endmodule
