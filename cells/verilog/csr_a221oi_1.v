`timescale 1ns/1ps
// csr_a221oi_1: Y = !((A1 & A2) | (B1 & B2) | C1).
module csr_a221oi_1 (A1, A2, B1, B2, C1, Y);
  input A1, A2, B1, B2, C1;
  output Y;
  assign Y = ~((A1 & A2) | (B1 & B2) | C1);
  // specify: typ Liberty (char/lib/cellstickrouter_typ.lib) at input slew 0.0966 ns, load 0.0234 pF
  specify
    (A1 => Y) = (0.336, 0.180);
    (A2 => Y) = (0.349, 0.184);
    (B1 => Y) = (0.323, 0.170);
    (B2 => Y) = (0.335, 0.173);
    (C1 => Y) = (0.311, 0.110);
  endspecify
endmodule
