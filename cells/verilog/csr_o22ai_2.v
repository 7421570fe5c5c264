`timescale 1ns/1ps
// csr_o22ai_2: Y = !((A1 | A2) & (B1 | B2)).
module csr_o22ai_2 (A1, A2, B1, B2, Y);
  input A1, A2, B1, B2;
  output Y;
  assign Y = ~((A1 | A2) & (B1 | B2));
  // specify: typ Liberty (char/lib/cellstickrouter_typ.lib) at input slew 0.0966 ns, load 0.0234 pF
  specify
    (A1 => Y) = (0.142, 0.117);
    (A2 => Y) = (0.137, 0.112);
    (B1 => Y) = (0.158, 0.128);
    (B2 => Y) = (0.153, 0.122);
  endspecify
endmodule
