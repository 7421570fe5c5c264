`timescale 1ns/1ps
// csr_o22ai_1: Y = !((A1 | A2) & (B1 | B2)).
module csr_o22ai_1 (A1, A2, B1, B2, Y);
  input A1, A2, B1, B2;
  output Y;
  assign Y = ~((A1 | A2) & (B1 | B2));
  // specify: typ Liberty (char/lib/cellstickrouter_typ.lib) at input slew 0.0966 ns, load 0.0234 pF
  specify
    (A1 => Y) = (0.208, 0.171);
    (A2 => Y) = (0.201, 0.164);
    (B1 => Y) = (0.226, 0.182);
    (B2 => Y) = (0.220, 0.175);
  endspecify
endmodule
