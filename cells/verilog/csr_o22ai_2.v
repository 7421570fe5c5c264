`timescale 1ns/1ps
// csr_o22ai_2: Y = !((A1 | A2) & (B1 | B2)).
module csr_o22ai_2 (A1, A2, B1, B2, Y);
  input A1, A2, B1, B2;
  output Y;
  assign Y = ~((A1 | A2) & (B1 | B2));
  // specify: typ Liberty (char/lib/cellstickrouter_typ.lib) at input slew 0.0966 ns, load 0.0234 pF
  specify
    (A1 => Y) = (0.141, 0.124);
    (A2 => Y) = (0.136, 0.118);
    (B1 => Y) = (0.159, 0.134);
    (B2 => Y) = (0.154, 0.128);
  endspecify
endmodule
