`timescale 1ns/1ps
// csr_o22ai_2: Y = !((A1 | A2) & (B1 | B2)). Placeholder delays.
module csr_o22ai_2 (A1, A2, B1, B2, Y);
  input A1, A2, B1, B2;
  output Y;
  assign Y = ~((A1 | A2) & (B1 | B2));
  specify
    (A1 => Y) = (0.1, 0.1);
    (A2 => Y) = (0.1, 0.1);
    (B1 => Y) = (0.1, 0.1);
    (B2 => Y) = (0.1, 0.1);
  endspecify
endmodule
