`timescale 1ns/1ps
// csr_o22ai_1: Y = !((A1 | A2) & (B1 | B2)).
module csr_o22ai_1 (A1, A2, B1, B2, Y);
  input A1, A2, B1, B2;
  output Y;
  assign Y = ~((A1 | A2) & (B1 | B2));
  // specify: typ Liberty (char/lib/cellstickrouter_typ.lib) at input slew 0.0966 ns, load 0.0234 pF
  specify
    (A1 => Y) = (0.211, 0.166);
    (A2 => Y) = (0.204, 0.158);
    (B1 => Y) = (0.224, 0.175);
    (B2 => Y) = (0.219, 0.168);
  endspecify
endmodule
