`timescale 1ns/1ps
// csr_nor8_1: Y = !(A | B | C | D | E | F | G | H). Placeholder delays.
module csr_nor8_1 (A, B, C, D, E, F, G, H, Y);
  input A, B, C, D, E, F, G, H;
  output Y;
  assign Y = ~(A | B | C | D | E | F | G | H);
  specify
    (A => Y) = (0.1, 0.1);
    (B => Y) = (0.1, 0.1);
    (C => Y) = (0.1, 0.1);
    (D => Y) = (0.1, 0.1);
    (E => Y) = (0.1, 0.1);
    (F => Y) = (0.1, 0.1);
    (G => Y) = (0.1, 0.1);
    (H => Y) = (0.1, 0.1);
  endspecify
endmodule
