`timescale 1ns/1ps
// csr_a22oi_2: Y = !((A1 & A2) | (B1 & B2)).
module csr_a22oi_2 (A1, A2, B1, B2, Y);
  input A1, A2, B1, B2;
  output Y;
  assign Y = ~((A1 & A2) | (B1 & B2));
  // specify: typ Liberty (char/lib/cellstickrouter_typ.lib) at input slew 0.0966 ns, load 0.0234 pF
  specify
    (A1 => Y) = (0.156, 0.124);
    (A2 => Y) = (0.164, 0.128);
    (B1 => Y) = (0.140, 0.109);
    (B2 => Y) = (0.150, 0.113);
  endspecify
endmodule
