`timescale 1ns/1ps
// csr_a21oi_2: Y = !((A1 & A2) | B1).
module csr_a21oi_2 (A1, A2, B1, Y);
  input A1, A2, B1;
  output Y;
  assign Y = ~((A1 & A2) | B1);
  // specify: typ Liberty (char/lib/cellstickrouter_typ.lib) at input slew 0.0966 ns, load 0.0234 pF
  specify
    (A1 => Y) = (0.140, 0.116);
    (A2 => Y) = (0.148, 0.119);
    (B1 => Y) = (0.137, 0.081);
  endspecify
endmodule
