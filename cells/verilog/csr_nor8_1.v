`timescale 1ns/1ps
// csr_nor8_1: Y = !(A | B | C | D | E | F | G | H).
module csr_nor8_1 (A, B, C, D, E, F, G, H, Y);
  input A, B, C, D, E, F, G, H;
  output Y;
  assign Y = ~(A | B | C | D | E | F | G | H);
  // specify: typ Liberty (char/lib/cellstickrouter_typ.lib) at input slew 0.0966 ns, load 0.0234 pF
  specify
    (A => Y) = (0.370, 0.247);
    (B => Y) = (0.364, 0.243);
    (C => Y) = (0.349, 0.237);
    (D => Y) = (0.322, 0.229);
    (E => Y) = (0.374, 0.254);
    (F => Y) = (0.369, 0.250);
    (G => Y) = (0.353, 0.244);
    (H => Y) = (0.327, 0.235);
  endspecify
endmodule
