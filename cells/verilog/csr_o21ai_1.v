`timescale 1ns/1ps
// csr_o21ai_1: Y = !((A1 | A2) & B1).
module csr_o21ai_1 (A1, A2, B1, Y);
  input A1, A2, B1;
  output Y;
  assign Y = ~((A1 | A2) & B1);
  // specify: typ Liberty (char/lib/cellstickrouter_typ.lib) at input slew 0.0966 ns, load 0.0234 pF
  specify
    (A1 => Y) = (0.218, 0.170);
    (A2 => Y) = (0.212, 0.164);
    (B1 => Y) = (0.121, 0.164);
  endspecify
endmodule
