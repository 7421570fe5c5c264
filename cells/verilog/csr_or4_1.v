`timescale 1ns/1ps
// csr_or4_1: X = A | B | C | D. Placeholder delays.
module csr_or4_1 (A, B, C, D, X);
  input A, B, C, D;
  output X;
  assign X = A | B | C | D;
  specify
    (A => X) = (0.1, 0.1);
    (B => X) = (0.1, 0.1);
    (C => X) = (0.1, 0.1);
    (D => X) = (0.1, 0.1);
  endspecify
endmodule
