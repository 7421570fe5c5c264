`timescale 1ns/1ps
// csr_a22oi_1: Y = !((A1 & A2) | (B1 & B2)).
module csr_a22oi_1 (A1, A2, B1, B2, Y);
  input A1, A2, B1, B2;
  output Y;
  assign Y = ~((A1 & A2) | (B1 & B2));
  // specify: typ Liberty (char/lib/cellstickrouter_typ.lib) at input slew 0.0966 ns, load 0.0234 pF
  specify
    (A1 => Y) = (0.224, 0.173);
    (A2 => Y) = (0.232, 0.177);
    (B1 => Y) = (0.208, 0.157);
    (B2 => Y) = (0.217, 0.161);
  endspecify
endmodule
