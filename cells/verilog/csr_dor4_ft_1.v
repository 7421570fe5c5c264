`timescale 1ns/1ps
// csr_dor4_ft_1: footed domino 4-input OR, behavioural model.
// CLK low: precharge, Z = 0. CLK high: evaluation, Z = A0|A1|A2|A3, and once Z has risen it
// stays high until CLK falls (the dynamic node does not recharge: monotonic evaluation).
module csr_dor4_ft_1 (CLK, A0, A1, A2, A3, Z);
  input CLK, A0, A1, A2, A3;
  output Z;
  reg q;
  wire any = A0 | A1 | A2 | A3;
  always @(CLK or any)
    if (CLK === 1'b0) q = 1'b0;
    else if (CLK === 1'b1) begin
      if (any === 1'b1) q = 1'b1;
      else if (any !== 1'b0 && q !== 1'b1) q = 1'bx;
    end
    else q = 1'bx;
  buf (Z, q);
  // specify: typ Liberty (char/lib/cellstickrouter_typ.lib) at input slew 0.0966 ns, load 0.0234 pF
  specify
    (CLK => Z) = (0.193, 0.236);
    (A0 => Z) = (0.186, 0.186);
    (A1 => Z) = (0.186, 0.186);
    (A2 => Z) = (0.186, 0.186);
    (A3 => Z) = (0.186, 0.186);
  endspecify
endmodule
