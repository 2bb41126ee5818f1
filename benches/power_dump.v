// =====================================================================================================
// power_dump.v: the controller's ports, as the power bench's replay reads them (a second root beside
// the logic bench's RTL run)
// =====================================================================================================
// +port_stim=FILE: a line "time_ps port value" (hex) at each change of an input after time 0, and a
// line "time_ps CHK outputs" at each rising edge of clk after the reset's release, with the outputs
// as they stand just before that edge (the flops' updates come after this block reads them); the
// time of a check is set 2 ps before the edge, where power_tb.v compares the routed netlist's outputs.
// The cocotb runner starts Icarus with -none, so the ports are written here, not to a VCD.
`timescale 1ps/1ps
module rt_port_dump;
  reg [8*512-1:0] file;
  integer fd = 0;
  wire [33:0] outs = {radtank_ctrl.band, radtank_ctrl.trim, radtank_ctrl.icp, radtank_ctrl.cp_en,
                      radtank_ctrl.pre, radtank_ctrl.pfd_rstb, radtank_ctrl.bias_en, radtank_ctrl.vco_en,
                      radtank_ctrl.div_en, radtank_ctrl.div_rstb, radtank_ctrl.wk, radtank_ctrl.wpol,
                      radtank_ctrl.fast, radtank_ctrl.locked, radtank_ctrl.reg_rdata};
  initial
    if ($value$plusargs("port_stim=%s", file)) fd = $fopen(file, "w");

  always @(radtank_ctrl.clk)       if (fd) $fdisplay(fd, "%0d clk %h", $time, radtank_ctrl.clk);
  always @(radtank_ctrl.rst_n)     if (fd) $fdisplay(fd, "%0d rst_n %h", $time, radtank_ctrl.rst_n);
  always @(radtank_ctrl.stby)      if (fd) $fdisplay(fd, "%0d stby %h", $time, radtank_ctrl.stby);
  always @(radtank_ctrl.fb2)       if (fd) $fdisplay(fd, "%0d fb2 %h", $time, radtank_ctrl.fb2);
  always @(radtank_ctrl.vlo)       if (fd) $fdisplay(fd, "%0d vlo %h", $time, radtank_ctrl.vlo);
  always @(radtank_ctrl.vhi)       if (fd) $fdisplay(fd, "%0d vhi %h", $time, radtank_ctrl.vhi);
  always @(radtank_ctrl.wlate)     if (fd) $fdisplay(fd, "%0d wlate %h", $time, radtank_ctrl.wlate);
  always @(radtank_ctrl.reg_we)    if (fd) $fdisplay(fd, "%0d reg_we %h", $time, radtank_ctrl.reg_we);
  always @(radtank_ctrl.reg_addr)  if (fd) $fdisplay(fd, "%0d reg_addr %h", $time, radtank_ctrl.reg_addr);
  always @(radtank_ctrl.reg_wdata) if (fd) $fdisplay(fd, "%0d reg_wdata %h", $time, radtank_ctrl.reg_wdata);
  always @(posedge radtank_ctrl.clk)
    if (fd && radtank_ctrl.rst_n === 1'b1) $fdisplay(fd, "%0d CHK %h", $time - 2, outs);
endmodule
