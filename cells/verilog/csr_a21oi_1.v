`timescale 1ns/1ps
// csr_a21oi_1: Y = !((A1 & A2) | B1). Placeholder delays.
module csr_a21oi_1 (A1, A2, B1, Y);
  input A1, A2, B1;
  output Y;
  assign Y = ~((A1 & A2) | B1);
  specify
    (A1 => Y) = (0.1, 0.1);
    (A2 => Y) = (0.1, 0.1);
    (B1 => Y) = (0.1, 0.1);
  endspecify
endmodule
