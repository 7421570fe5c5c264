// csr_block: a two-stage domino pipeline built from every cell of cells/library.list
// (instanced by name; yosys keeps Liberty cells as blackboxes) and kit flip-flops.
//
//   a[15:0] -> R1 (16 x kit DFF, clk rising) -> x, read as a 4x4 bit matrix (bit 4*i+j: row i,
//              column j)
//     stage 1: footed domino ORs (csr_dor{4,8,16}_ft_1): row and column occupancy r[i], c[j],
//              low/high byte, whole word
//     between: static logic that keeps the signals monotonic (see below): sums of row x column
//              products
//     stage 2: footless domino ORs (csr_dor{4,8,16}_{fl,ck,hs}_1) of those signals; the three
//              16-input forms take the same 16 signals on permuted pins and must agree
//     after:   static AOI/OAI and NOR8 -> R2 (6 x kit DFF, clk rising) -> y[5:0]
//
// Clocking. Both domino stages take clk_dom = ~clk (u_lcb, with dom_stop low): they precharge
// while clk is high and evaluate while clk is low. Flip-flops take clk.
//   * R1 launches x on clk rising, i.e. when the dominos start precharging; x has the whole
//     high phase to settle and then stays constant through the evaluation (clk low). Footed
//     stage-1 gates tolerate any input during precharge (the footer is off), so inputs from
//     flops are legal there. STA checks it: the Liberty's setup_rising arcs of the ft data pins
//     against clk_dom rising (= clk falling), a half-cycle path. The other side (x must not
//     change before the footer is off: R1's clock-to-Q against the NOR and the clk_dom tree) has
//     no Liberty arc; flow/timing.tcl measures it (footed_input_margin).
//   * dom_stop changes while clk is high (SDC input delay), when clk_dom is low either way: STA
//     checks it as the clock-gating check of the NOR.
//   * Stage-1 outputs are low during precharge and can only rise during evaluation (domino).
//     Footless gates need exactly that of their inputs (low while CLK is low, monotonic rising
//     while high), so stage 2 is footless and takes stage-1 outputs directly, or through static
//     logic that is positive unate: an OR4, or two levels of inverting gates (level A: NOR,
//     AOI of stage-1 signals only, high in precharge and monotonic falling; level B: NAND, OAI
//     of level-A signals only, low in precharge and monotonic rising). A single inverting gate,
//     or any flop-driven side input, would break this; none is there.
//   * Stage-2 outputs, and the inverting AOI/OAI after them, settle during evaluation; R2
//     captures them on clk rising, which is clk_dom falling: the end of evaluation. The
//     outputs only start to fall (precharge) after that edge: the falling_edge CLK->Z arcs
//     launch them from clk_dom falling, so STA checks the hold at R2 (same edge) and the set-up
//     (half cycle from clk_dom rising to clk rising).
//   * Stage-1 -> stage-2 set-up (footless fall_constraint: inputs low before CLK rises) is the
//     half cycle from the stage-1 precharge (clk_dom falling) to the next evaluation.
//   * Known and accepted: at clk_dom falling both stages start precharging together, so for the
//     stage-1 precharge delay (~0.2 ns) a footless stage-2 gate still sees a high input while
//     its precharge PMOS is on (crowbar current, the classic cost of footless domino without a
//     delayed-reset clock). Its output is don't-care in precharge and its dynamic node reaches
//     VDD long before the next evaluation, so the function is unaffected.
module csr_block (
  input  wire        clk,
  input  wire        rst_n,
  input  wire        dom_stop,   // 1: both domino stages stay in precharge (outputs low)
  input  wire [15:0] a,
  output reg  [5:0]  y
);
  // Local clock buffer of the domino stages: clk_dom = !(clk | dom_stop), a kit NOR2 rather
  // than an inverter (the flow's repair_clock_inverters would clone an inverter next to every
  // domino, and CTS then crashes: OpenROAD 26Q2, TritonCTS::separateMacroRegSinks). CTS
  // treats it as a clock gate: one tree on clk (flops and the NOR), one on clk_dom.
  wire clk_dom;
  sg13g2_nor2_2 u_lcb (.A(clk), .B(dom_stop), .Y(clk_dom));

  reg [15:0] x;
  always @(posedge clk or negedge rst_n)
    if (!rst_n) x <= 16'd0;
    else        x <= a;

  // ---- stage 1: footed domino ORs, inputs from R1 -----------------------------------------
  wire s_any, s_lo, s_hi;
  wire [3:0] r, c;   // row i / column j of the 4x4 matrix has a one
  csr_dor16_ft_1 u_s1_any (.CLK(clk_dom), .A0(x[0]), .A1(x[1]), .A2(x[2]), .A3(x[3]),
    .A4(x[4]), .A5(x[5]), .A6(x[6]), .A7(x[7]), .A8(x[8]), .A9(x[9]), .A10(x[10]),
    .A11(x[11]), .A12(x[12]), .A13(x[13]), .A14(x[14]), .A15(x[15]), .Z(s_any));
  csr_dor8_ft_1 u_s1_lo (.CLK(clk_dom), .A0(x[0]), .A1(x[1]), .A2(x[2]), .A3(x[3]),
    .A4(x[4]), .A5(x[5]), .A6(x[6]), .A7(x[7]), .Z(s_lo));
  csr_dor8_ft_1 u_s1_hi (.CLK(clk_dom), .A0(x[8]), .A1(x[9]), .A2(x[10]), .A3(x[11]),
    .A4(x[12]), .A5(x[13]), .A6(x[14]), .A7(x[15]), .Z(s_hi));
  genvar k;
  generate for (k = 0; k < 4; k = k + 1) begin : g_rc
    csr_dor4_ft_1 u_r (.CLK(clk_dom), .A0(x[4*k]), .A1(x[4*k+1]), .A2(x[4*k+2]),
      .A3(x[4*k+3]), .Z(r[k]));
    csr_dor4_ft_1 u_c (.CLK(clk_dom), .A0(x[k]), .A1(x[k+4]), .A2(x[k+8]), .A3(x[k+12]),
      .Z(c[k]));
  end endgenerate

  // ---- between the stages: positive-unate static logic ------------------------------------
  // level A (inputs: stage-1 outputs only; high in precharge, can only fall)
  wire a0, a1, a2, a3, a4;
  csr_nor4_1   u_a0 (.A(r[0]), .B(r[1]), .C(c[0]), .D(c[1]), .Y(a0));
  csr_a21oi_1  u_a1 (.A1(r[2]), .A2(c[2]), .B1(r[3]), .Y(a1));
  csr_a22oi_1  u_a2 (.A1(r[0]), .A2(c[3]), .B1(r[3]), .B2(c[0]), .Y(a2));
  csr_a221oi_1 u_a3 (.A1(r[1]), .A2(c[2]), .B1(r[2]), .B2(c[1]), .C1(c[3]), .Y(a3));
  csr_a22oi_1  u_a4 (.A1(r[1]), .A2(c[1]), .B1(r[2]), .B2(c[3]), .Y(a4));
  // level B (inputs: level-A outputs only; low in precharge, can only rise)
  wire b0, b1, b2, b3, b4;
  csr_nand4_1  u_b0 (.A(a1), .B(a2), .C(a3), .D(a4), .Y(b0));
  csr_o21ai_1  u_b1 (.A1(a2), .A2(a4), .B1(a3), .Y(b1));
  csr_o22ai_1  u_b2 (.A1(a0), .A2(a1), .B1(a2), .B2(a4), .Y(b2));
  csr_o21ai_1  u_b4 (.A1(a0), .A2(a1), .B1(a2), .Y(b4));
  // non-inverting, directly on stage-1 outputs
  csr_or4_1    u_b3 (.A(r[0]), .B(c[1]), .C(r[2]), .D(c[3]), .X(b3));

  // ---- stage 2: footless domino ORs of monotonic signals ----------------------------------
  // The 16 monotonic signals; the three 16-input forms take them on rotated pins.
  wire [15:0] m = {b4, b3, b2, b1, b0, c, r, s_hi, s_lo, s_any};
  wire [15:0] m5 = {m[4:0], m[15:5]};
  wire [15:0] m11 = {m[10:0], m[15:11]};
  wire d16_fl, d16_ck, d16_hs, d8_fl, d8_ck, d8_hs, d4_fl, d4_ck, d4_hs;
  csr_dor16_fl_1 u_s2_16fl (.CLK(clk_dom), .A0(m[0]), .A1(m[1]), .A2(m[2]), .A3(m[3]),
    .A4(m[4]), .A5(m[5]), .A6(m[6]), .A7(m[7]), .A8(m[8]), .A9(m[9]), .A10(m[10]),
    .A11(m[11]), .A12(m[12]), .A13(m[13]), .A14(m[14]), .A15(m[15]), .Z(d16_fl));
  csr_dor16_ck_1 u_s2_16ck (.CLK(clk_dom), .A0(m5[0]), .A1(m5[1]), .A2(m5[2]), .A3(m5[3]),
    .A4(m5[4]), .A5(m5[5]), .A6(m5[6]), .A7(m5[7]), .A8(m5[8]), .A9(m5[9]), .A10(m5[10]),
    .A11(m5[11]), .A12(m5[12]), .A13(m5[13]), .A14(m5[14]), .A15(m5[15]), .Z(d16_ck));
  csr_dor16_hs_1 u_s2_16hs (.CLK(clk_dom), .A0(m11[0]), .A1(m11[1]), .A2(m11[2]), .A3(m11[3]),
    .A4(m11[4]), .A5(m11[5]), .A6(m11[6]), .A7(m11[7]), .A8(m11[8]), .A9(m11[9]),
    .A10(m11[10]), .A11(m11[11]), .A12(m11[12]), .A13(m11[13]), .A14(m11[14]),
    .A15(m11[15]), .Z(d16_hs));
  csr_dor8_fl_1 u_s2_8fl (.CLK(clk_dom), .A0(r[0]), .A1(c[1]), .A2(b1), .A3(b2), .A4(b4),
    .A5(c[0]), .A6(r[1]), .A7(s_lo), .Z(d8_fl));
  csr_dor8_ck_1 u_s2_8ck (.CLK(clk_dom), .A0(r[3]), .A1(c[2]), .A2(b4), .A3(b2), .A4(c[3]),
    .A5(r[2]), .A6(s_hi), .A7(b1), .Z(d8_ck));
  csr_dor8_hs_1 u_s2_8hs (.CLK(clk_dom), .A0(r[1]), .A1(c[0]), .A2(b1), .A3(b4), .A4(r[2]),
    .A5(c[2]), .A6(b2), .A7(c[3]), .Z(d8_hs));
  csr_dor4_fl_1 u_s2_4fl (.CLK(clk_dom), .A0(b1), .A1(r[2]), .A2(c[0]), .A3(b2), .Z(d4_fl));
  csr_dor4_ck_1 u_s2_4ck (.CLK(clk_dom), .A0(b2), .A1(c[3]), .A2(r[0]), .A3(b4), .Z(d4_ck));
  csr_dor4_hs_1 u_s2_4hs (.CLK(clk_dom), .A0(b4), .A1(c[0]), .A2(r[3]), .A3(b1), .Z(d4_hs));

  // ---- after stage 2: inverting static logic, captured by R2 at the end of evaluation -----
  wire [5:0] t;
  csr_a21oi_2  u_y0 (.A1(d4_fl), .A2(d4_ck), .B1(d8_hs), .Y(t[0]));
  csr_a22oi_2  u_y1 (.A1(d8_fl), .A2(d4_hs), .B1(d8_ck), .B2(d4_fl), .Y(t[1]));
  csr_a221oi_2 u_y2 (.A1(d4_hs), .A2(d16_ck), .B1(d8_fl), .B2(d4_fl), .C1(d4_ck), .Y(t[2]));
  csr_o21ai_2  u_y3 (.A1(d4_ck), .A2(d8_hs), .B1(d16_fl), .Y(t[3]));
  csr_o22ai_2  u_y4 (.A1(d4_fl), .A2(d4_hs), .B1(d8_ck), .B2(d16_hs), .Y(t[4]));
  csr_nor8_1   u_y5 (.A(d4_fl), .B(d4_ck), .C(d4_hs), .D(d8_fl), .E(d8_ck), .F(d8_hs),
                     .G(d16_fl), .H(d16_ck), .Y(t[5]));

  always @(posedge clk or negedge rst_n)
    if (!rst_n) y <= 6'd0;
    else        y <= t;
endmodule
