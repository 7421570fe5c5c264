`timescale 1ns/1ps
// csr_a221oi_2: Y = !((A1 & A2) | (B1 & B2) | C1).
module csr_a221oi_2 (A1, A2, B1, B2, C1, Y);
  input A1, A2, B1, B2, C1;
  output Y;
  assign Y = ~((A1 & A2) | (B1 & B2) | C1);
  // specify: typ Liberty (char/lib/cellstickrouter_typ.lib) at input slew 0.0966 ns, load 0.0234 pF
  specify
    (A1 => Y) = (0.228, 0.128);
    (A2 => Y) = (0.241, 0.132);
    (B1 => Y) = (0.214, 0.119);
    (B2 => Y) = (0.227, 0.122);
    (C1 => Y) = (0.200, 0.082);
  endspecify
endmodule
