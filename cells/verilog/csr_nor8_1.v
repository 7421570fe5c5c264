`timescale 1ns/1ps
// csr_nor8_1: Y = !(A | B | C | D | E | F | G | H).
module csr_nor8_1 (A, B, C, D, E, F, G, H, Y);
  input A, B, C, D, E, F, G, H;
  output Y;
  assign Y = ~(A | B | C | D | E | F | G | H);
  // specify: typ Liberty (char/lib/cellstickrouter_typ.lib) at input slew 0.0966 ns, load 0.0234 pF
  specify
    (A => Y) = (0.351, 0.236);
    (B => Y) = (0.345, 0.232);
    (C => Y) = (0.330, 0.226);
    (D => Y) = (0.303, 0.217);
    (E => Y) = (0.356, 0.242);
    (F => Y) = (0.348, 0.237);
    (G => Y) = (0.333, 0.231);
    (H => Y) = (0.308, 0.223);
  endspecify
endmodule
