`timescale 1ns/1ps
// csr_dor8_hs_1: high-speed domino (footless) 8-input OR, behavioural model.
// CLK low: precharge, Z = 0. CLK high: evaluation, Z = A0|...|A7, and once Z has risen it
// stays high until CLK falls (the dynamic node does not recharge: monotonic evaluation).
module csr_dor8_hs_1 (CLK, A0, A1, A2, A3, A4, A5, A6, A7, Z);
  input CLK, A0, A1, A2, A3, A4, A5, A6, A7;
  output Z;
  reg q;
  wire any = A0 | A1 | A2 | A3 | A4 | A5 | A6 | A7;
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
    (CLK => Z) = (0.179, 0.264);
    (A0 => Z) = (0.191, 0.191);
    (A1 => Z) = (0.191, 0.191);
    (A2 => Z) = (0.191, 0.191);
    (A3 => Z) = (0.191, 0.191);
    (A4 => Z) = (0.191, 0.191);
    (A5 => Z) = (0.191, 0.191);
    (A6 => Z) = (0.191, 0.191);
    (A7 => Z) = (0.191, 0.191);
  endspecify
endmodule
