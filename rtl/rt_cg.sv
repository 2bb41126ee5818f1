// =====================================================================================================
// rt_cg.sv: clock gate: the enable taken by a latch while clk is low, ANDed with clk
// =====================================================================================================
// The latch is transparent while clk is low and holds while it is high, so the enable, which comes
// from clk's own flip-flops and settles within the cycle, can't cut or stretch a high phase: gclk is
// clk while the latched enable is high and low otherwise. The kit's integrated gating cell is on its
// Liberty's don't-use list, so the gate is its latch and an AND, named here so that synthesis keeps
// both as they stand (Radtank architecture, section Logic, "Size": the clock gated where nothing counts).
module rt_cg (
  input  logic clk,
  input  logic rst_n,      // asynchronous: the latch reads 0 in reset (gclk low)
  input  logic en,         // 1: the next rising edge of clk reaches gclk
  output logic gclk
);
  logic en_l;
`ifdef SYNTHESIS
  sg13g2_dllrq_1 u_lat (.D(en), .GATE_N(clk), .RESET_B(rst_n), .Q(en_l));
  sg13g2_and2_1  u_and (.A(clk), .B(en_l), .X(gclk));
`else
  always_latch
    if (!rst_n)   en_l = 1'b0;
    else if (!clk) en_l = en;
  assign gclk = clk & en_l;
`endif
endmodule
