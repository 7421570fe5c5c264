`timescale 1ns/1ps
// csr_o22ai_1: Y = !((A1 | A2) & (B1 | B2)).
module csr_o22ai_1 (A1, A2, B1, B2, Y);
  input A1, A2, B1, B2;
  output Y;
  assign Y = ~((A1 | A2) & (B1 | B2));
  // specify: typ Liberty (char/lib/cellstickrouter_typ.lib) at input slew 0.0966 ns, load 0.0234 pF
  specify
    (A1 => Y) = (0.206, 0.163);
    (A2 => Y) = (0.200, 0.156);
    (B1 => Y) = (0.221, 0.173);
    (B2 => Y) = (0.216, 0.167);
  endspecify
endmodule
