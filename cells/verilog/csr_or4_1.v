`timescale 1ns/1ps
// csr_or4_1: X = A | B | C | D.
module csr_or4_1 (A, B, C, D, X);
  input A, B, C, D;
  output X;
  assign X = A | B | C | D;
  // specify: typ Liberty (char/lib/cellstickrouter_typ.lib) at input slew 0.0966 ns, load 0.0234 pF
  specify
    (A => X) = (0.175, 0.316);
    (B => X) = (0.171, 0.308);
    (C => X) = (0.167, 0.293);
    (D => X) = (0.161, 0.267);
  endspecify
endmodule
