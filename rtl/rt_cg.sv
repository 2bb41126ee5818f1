// =====================================================================================================
// rt_cg.sv: clock gate: the enable taken by a latch while clk is low, ANDed with clk
// =====================================================================================================
// The latch is transparent while clk is low and holds while it is high, so the enable, which comes
// from clk's own flip-flops and settles within the cycle, can't cut or stretch a high phase: gclk is
// clk while the latched enable is high and low otherwise (Radtank architecture, section Logic, "Size":
// the clock gated where nothing counts). In synthesis it is the kit's integrated gating cell, which
// the flow's don't-use list only keeps the mapper from inferring: as one cell, its latch and its AND
// share one clock pin, so the clock tree can't skew them apart and the enable's setup and hold are
// checked against the very clock edge that the AND passes. A latch and an AND as two cells, tried
// first, had their clock pins balanced at different depths of the tree and left setup and hold
// violations at the latch (Radtank design notes, "Clock gating").
module rt_cg (
  input  logic clk,
  input  logic en,         // 1: the next rising edge of clk reaches gclk
  output logic gclk
);
`ifdef SYNTHESIS
  sg13g2_lgcp_1 u_cg (.CLK(clk), .GATE(en), .GCLK(gclk));
`else
  logic en_l;
  always_latch
    if (!clk) en_l = en;
  assign gclk = clk & en_l;
`endif
endmodule
