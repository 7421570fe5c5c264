`timescale 1ns/1ps
// csr_dor16_ck_1: conditional-keeper domino (footless) 16-input OR, behavioural model.
// CLK low: precharge, Z = 0. CLK high: evaluation, Z = A0|...|A15, and once Z has risen it
// stays high until CLK falls (the dynamic node does not recharge: monotonic evaluation).
module csr_dor16_ck_1 (CLK, A0, A1, A2, A3, A4, A5, A6, A7, A8, A9, A10, A11, A12, A13, A14, A15, Z);
  input CLK, A0, A1, A2, A3, A4, A5, A6, A7, A8, A9, A10, A11, A12, A13, A14, A15;
  output Z;
  reg q;
  wire any = A0 | A1 | A2 | A3 | A4 | A5 | A6 | A7 | A8 | A9 | A10 | A11 | A12 | A13 | A14 | A15;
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
    (CLK => Z) = (0.219, 0.326);
    (A0 => Z) = (0.253, 0.253);
    (A1 => Z) = (0.253, 0.253);
    (A2 => Z) = (0.253, 0.253);
    (A3 => Z) = (0.253, 0.253);
    (A4 => Z) = (0.253, 0.253);
    (A5 => Z) = (0.253, 0.253);
    (A6 => Z) = (0.253, 0.253);
    (A7 => Z) = (0.253, 0.253);
    (A8 => Z) = (0.253, 0.253);
    (A9 => Z) = (0.253, 0.253);
    (A10 => Z) = (0.253, 0.253);
    (A11 => Z) = (0.253, 0.253);
    (A12 => Z) = (0.253, 0.253);
    (A13 => Z) = (0.253, 0.253);
    (A14 => Z) = (0.253, 0.253);
    (A15 => Z) = (0.253, 0.253);
  endspecify
endmodule
