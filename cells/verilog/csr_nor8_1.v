`timescale 1ns/1ps
// csr_nor8_1: Y = !(A | B | C | D | E | F | G | H).
module csr_nor8_1 (A, B, C, D, E, F, G, H, Y);
  input A, B, C, D, E, F, G, H;
  output Y;
  assign Y = ~(A | B | C | D | E | F | G | H);
  // specify: typ Liberty (char/lib/cellstickrouter_typ.lib) at input slew 0.0966 ns, load 0.0234 pF
  specify
    (A => Y) = (0.372, 0.249);
    (B => Y) = (0.366, 0.245);
    (C => Y) = (0.351, 0.239);
    (D => Y) = (0.325, 0.231);
    (E => Y) = (0.374, 0.254);
    (F => Y) = (0.368, 0.251);
    (G => Y) = (0.353, 0.244);
    (H => Y) = (0.327, 0.236);
  endspecify
endmodule
