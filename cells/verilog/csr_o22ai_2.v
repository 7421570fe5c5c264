`timescale 1ns/1ps
// csr_o22ai_2: Y = !((A1 | A2) & (B1 | B2)).
module csr_o22ai_2 (A1, A2, B1, B2, Y);
  input A1, A2, B1, B2;
  output Y;
  assign Y = ~((A1 | A2) & (B1 | B2));
  // specify: typ Liberty (char/lib/cellstickrouter_typ.lib) at input slew 0.0966 ns, load 0.0234 pF
  specify
    (A1 => Y) = (0.139, 0.116);
    (A2 => Y) = (0.135, 0.110);
    (B1 => Y) = (0.155, 0.126);
    (B2 => Y) = (0.150, 0.120);
  endspecify
endmodule
