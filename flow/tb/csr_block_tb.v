`timescale 1ns/1ps
// Functional check of csr_block (flow/rtl/csr_block.v) with our cells' Verilog models
// (cells/verilog/, specify delays on: iverilog -gspecify) and the kit's models:
//   * y after clock edge k+1 equals the word-level reference f(a at edge k) (one cycle latency);
//   * with dom_stop high both domino stages stay precharged and y = 6'b111111;
//   * precharge (clk_dom low, sampled mid-phase): every stage-2 input is low (footless gates);
//   * evaluation (clk_dom high): no stage-2 input falls (monotonic).
// A single inverting gate between the stages, a flop-driven input of a footless gate or an
// evaluation in the wrong clock phase makes one of these fail. Prints "PASS n vectors" or
// "FAIL ..." lines; requires each output bit at 0 and at 1 outside the dom_stop cycles.
module csr_block_tb;
  reg clk = 1'b0, rst_n = 1'b0, dom_stop = 1'b0;
  reg [15:0] a = 16'd0;
  wire [5:0] y;
  csr_block dut (.clk(clk), .rst_n(rst_n), .dom_stop(dom_stop), .a(a), .y(y));
  always #5 clk = ~clk;

  // y while both domino stages are held in precharge (dom_stop): the static logic of zeros
  localparam [5:0] STOPPED = 6'b111111;

  // ---- reference, written at word level from the design's description --------------------
  function [5:0] f(input [15:0] x);
    reg [3:0] r, c;
    reg s_any, s_lo, s_hi, a0, a1, a2, a3, a4, b0, b1, b2, b3, b4;
    reg d16, d8_fl, d8_ck, d8_hs, d4_fl, d4_ck, d4_hs;
    integer k;
    begin
      for (k = 0; k < 4; k = k + 1) begin
        r[k] = |x[4*k +: 4];
        c[k] = x[k] | x[k+4] | x[k+8] | x[k+12];
      end
      s_any = |x; s_lo = |x[7:0]; s_hi = |x[15:8];
      a0 = ~(r[0] | r[1] | c[0] | c[1]);
      a1 = ~((r[2] & c[2]) | r[3]);
      a2 = ~((r[0] & c[3]) | (r[3] & c[0]));
      a3 = ~((r[1] & c[2]) | (r[2] & c[1]) | c[3]);
      a4 = ~((r[1] & c[1]) | (r[2] & c[3]));
      b0 = ~(a1 & a2 & a3 & a4);
      b1 = ~((a2 | a4) & a3);
      b2 = ~((a0 | a1) & (a2 | a4));
      b4 = ~((a0 | a1) & a2);
      b3 = r[0] | c[1] | r[2] | c[3];
      d16 = |{b4, b3, b2, b1, b0, c, r, s_hi, s_lo, s_any};   // the three 16-input forms
      d8_fl = |{r[0], c[1], b1, b2, b4, c[0], r[1], s_lo};
      d8_ck = |{r[3], c[2], b4, b2, c[3], r[2], s_hi, b1};
      d8_hs = |{r[1], c[0], b1, b4, r[2], c[2], b2, c[3]};
      d4_fl = |{b1, r[2], c[0], b2};
      d4_ck = |{b2, c[3], r[0], b4};
      d4_hs = |{b4, c[0], r[3], b1};
      f[0] = ~((d4_fl & d4_ck) | d8_hs);
      f[1] = ~((d8_fl & d4_hs) | (d8_ck & d4_fl));
      f[2] = ~((d4_hs & d16) | (d8_fl & d4_fl) | d4_ck);
      f[3] = ~((d4_ck | d8_hs) & d16);
      f[4] = ~((d4_fl | d4_hs) & (d8_ck | d16));
      f[5] = ~(d4_fl | d4_ck | d4_hs | d8_fl | d8_ck | d8_hs | d16);
    end
  endfunction

  // ---- stimulus: corner words and random words of several densities ----------------------
  // One fixed seed, passed to every $urandom (which updates it): the same vectors on every run.
  // 0 is where Icarus starts an argument-less $urandom, so these are the vectors of before.
  integer seed = 0;
  function [15:0] vec(input integer i);
    integer k, p;
    begin
      case (i)
        0: vec = 16'h0000;  1: vec = 16'hffff;  2: vec = 16'h000f;  3: vec = 16'hf000;
        4: vec = 16'h0ff0;  5: vec = 16'h8000;  6: vec = 16'h0001;  7: vec = 16'hf0f0;
        default: begin
          p = (i % 4 == 0) ? 8 : (i % 4 == 1) ? 1 : 2;   // bits set with probability p/16
          // (OR logic saturates on dense words: most words are sparse)
          for (k = 0; k < 16; k = k + 1) vec[k] = ($urandom(seed) % 16) < p;
          if (i % 16 == 8) vec = 16'h1 << ($urandom(seed) % 16);
          if (i % 16 == 9) vec = 16'hf << (4 * ($urandom(seed) % 4));
        end
      endcase
    end
  endfunction

  integer errors = 0, checked = 0, i;
  reg [5:0] seen0 = 6'd0, seen1 = 6'd0;
  reg [15:0] prev;
  reg prev_valid = 1'b0, prev_stop = 1'b0;

  task fail(input [8*80-1:0] what);
    begin
      errors = errors + 1;
      if (errors <= 10) $display("FAIL t=%0t %0s", $time, what);
    end
  endtask

  // ---- monitors on every input pin of the footless (stage-2) cells ------------------------
  wire [83:0] s2in = {dut.u_s2_16fl.A0, dut.u_s2_16fl.A1, dut.u_s2_16fl.A2, dut.u_s2_16fl.A3,
    dut.u_s2_16fl.A4, dut.u_s2_16fl.A5, dut.u_s2_16fl.A6, dut.u_s2_16fl.A7, dut.u_s2_16fl.A8,
    dut.u_s2_16fl.A9, dut.u_s2_16fl.A10, dut.u_s2_16fl.A11, dut.u_s2_16fl.A12,
    dut.u_s2_16fl.A13, dut.u_s2_16fl.A14, dut.u_s2_16fl.A15, dut.u_s2_16ck.A0,
    dut.u_s2_16ck.A1, dut.u_s2_16ck.A2, dut.u_s2_16ck.A3, dut.u_s2_16ck.A4, dut.u_s2_16ck.A5,
    dut.u_s2_16ck.A6, dut.u_s2_16ck.A7, dut.u_s2_16ck.A8, dut.u_s2_16ck.A9, dut.u_s2_16ck.A10,
    dut.u_s2_16ck.A11, dut.u_s2_16ck.A12, dut.u_s2_16ck.A13, dut.u_s2_16ck.A14,
    dut.u_s2_16ck.A15, dut.u_s2_16hs.A0, dut.u_s2_16hs.A1, dut.u_s2_16hs.A2, dut.u_s2_16hs.A3,
    dut.u_s2_16hs.A4, dut.u_s2_16hs.A5, dut.u_s2_16hs.A6, dut.u_s2_16hs.A7, dut.u_s2_16hs.A8,
    dut.u_s2_16hs.A9, dut.u_s2_16hs.A10, dut.u_s2_16hs.A11, dut.u_s2_16hs.A12,
    dut.u_s2_16hs.A13, dut.u_s2_16hs.A14, dut.u_s2_16hs.A15, dut.u_s2_8fl.A0, dut.u_s2_8fl.A1,
    dut.u_s2_8fl.A2, dut.u_s2_8fl.A3, dut.u_s2_8fl.A4, dut.u_s2_8fl.A5, dut.u_s2_8fl.A6,
    dut.u_s2_8fl.A7, dut.u_s2_8ck.A0, dut.u_s2_8ck.A1, dut.u_s2_8ck.A2, dut.u_s2_8ck.A3,
    dut.u_s2_8ck.A4, dut.u_s2_8ck.A5, dut.u_s2_8ck.A6, dut.u_s2_8ck.A7, dut.u_s2_8hs.A0,
    dut.u_s2_8hs.A1, dut.u_s2_8hs.A2, dut.u_s2_8hs.A3, dut.u_s2_8hs.A4, dut.u_s2_8hs.A5,
    dut.u_s2_8hs.A6, dut.u_s2_8hs.A7, dut.u_s2_4fl.A0, dut.u_s2_4fl.A1, dut.u_s2_4fl.A2,
    dut.u_s2_4fl.A3, dut.u_s2_4ck.A0, dut.u_s2_4ck.A1, dut.u_s2_4ck.A2, dut.u_s2_4ck.A3,
    dut.u_s2_4hs.A0, dut.u_s2_4hs.A1, dut.u_s2_4hs.A2, dut.u_s2_4hs.A3};
  reg [83:0] s2_last;
  always @(s2in) begin
    if (rst_n && dut.clk_dom === 1'b1 && (s2_last & ~s2in) !== 84'd0) begin
      fail("a stage-2 input fell during evaluation");
      $display("  %b -> %b", s2_last, s2in);
    end
    s2_last = s2in;
  end
  always @(posedge clk) if (rst_n) begin
    #2.5;   // mid precharge (after the stop input has changed)
    if (dut.clk_dom !== 1'b0) fail("clk_dom not low while clk is high");
    if (s2in !== 84'd0) begin
      fail("a stage-2 input is high during precharge");
      $display("  %b", s2in);
    end
  end

  initial begin
    s2_last = 84'd0;
    repeat (2) @(posedge clk);
    #1 rst_n = 1'b1;
    for (i = 0; i < 400; i = i + 1) begin
      @(negedge clk);
      a = vec(i);
      @(posedge clk);   // R1 takes a; the dominos evaluate in the low phase that follows
      #1 dom_stop = (i % 50 >= 45);   // changes while clk is high (clk_dom low either way)
      #1;
      if (prev_valid) begin   // y now holds what the pipeline made of the previous word
        if (y !== (prev_stop ? STOPPED : f(prev))) begin
          fail("y differs from the reference");
          $display("  a=%h stop=%b: y=%b, reference %b", prev, prev_stop, y,
                   prev_stop ? STOPPED : f(prev));
        end
        checked = checked + 1;
        if (!prev_stop) begin
          seen0 = seen0 | ~y;
          seen1 = seen1 | y;
        end
      end
      prev = a; prev_stop = dom_stop; prev_valid = 1'b1;
    end
    if (seen0 !== 6'b111111 || seen1 !== 6'b111111) begin
      errors = errors + 1;
      $display("FAIL coverage: bits seen at 0 %b, at 1 %b", seen0, seen1);
    end
    if (errors == 0) $display("PASS %0d vectors", checked);
    else $display("FAIL %0d error(s) in %0d vectors", errors, checked);
    $finish;
  end
endmodule
