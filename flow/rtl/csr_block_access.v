// csr_block, access variant: the pipeline's register frame with static cells only, restricted to
// the library cells whose pins OpenROAD's detailed router reaches today (csr_a21oi_1/_2,
// csr_nand4_1, csr_nor4_1, csr_o21ai_1, csr_or4_1). It exercises the same flow (our LEF, GDS,
// Liberty and CDL from the build) while the full design (csr_block.v) waits for the cells'
// pin access. No domino cell, so no clk_dom: R1 -> static logic -> R2 in one cycle.
module csr_block (
  input  wire        clk,
  input  wire        rst_n,
  input  wire [15:0] a,
  output reg  [5:0]  y
);
  reg [15:0] x;
  always @(posedge clk or negedge rst_n)
    if (!rst_n) x <= 16'd0;
    else        x <= a;

  wire n0, n1, o0, t0, t1, u0;
  csr_nor4_1  u_n0 (.A(x[0]), .B(x[1]), .C(x[2]), .D(x[3]), .Y(n0));
  csr_nand4_1 u_n1 (.A(x[4]), .B(x[5]), .C(x[6]), .D(x[7]), .Y(n1));
  csr_or4_1   u_o0 (.A(x[8]), .B(x[9]), .C(x[10]), .D(x[11]), .X(o0));
  csr_a21oi_1 u_t0 (.A1(x[12]), .A2(x[13]), .B1(n0), .Y(t0));
  csr_a21oi_2 u_t1 (.A1(x[14]), .A2(x[15]), .B1(n1), .Y(t1));
  csr_o21ai_1 u_u0 (.A1(o0), .A2(t0), .B1(t1), .Y(u0));

  always @(posedge clk or negedge rst_n)
    if (!rst_n) y <= 6'd0;
    else        y <= {u0, t1, t0, o0, n1, n0};
endmodule
