// =====================================================================================================
// reset_tb.sv: reset test bench, every output known
// =====================================================================================================
`timescale 1ps/1ps
module reset_tb;
  logic       rst_n;                // x until asserted: power-up
  logic       clk = 1'b0, stby = 1'b0, fb2 = 1'b0, vlo = 1'b0, vhi = 1'b0, wlate = 1'b0;
  logic       reg_we = 1'b0;
  logic [4:0] reg_addr = 5'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic [7:0] reg_rdata;
  logic [4:0] band;
  logic [3:0] trim;
  logic [2:0] icp;
  logic       cp_en, pre, pfd_rstb, bias_en, vco_en, div_en, div_rstb, locked;
  logic [3:0] wk;
  logic       wpol, fast;

  radtank_ctrl dut (.*);

  // Each output bit that is ever unknown is reported once.
  logic [7:0] seen [15];
  int checks = 0;
  initial for (int k = 0; k < 15; k++) seen[k] = 8'd0;
  task automatic chk(input int k, input string name, input logic [7:0] v, input int width);
    for (int i = 0; i < width; i++)
      if (v[i] !== 1'b0 && v[i] !== 1'b1 && !seen[k][i]) begin
        seen[k][i] = 1'b1;
        $display("unknown %s %0d", name, i);
      end
  endtask
  task automatic check();
    chk(0, "reg_rdata", reg_rdata, 8);  chk(1, "band", band, 5);  chk(2, "trim", trim, 4);
    chk(3, "icp", icp, 3);  chk(4, "cp_en", cp_en, 1);  chk(5, "pre", pre, 1);
    chk(6, "pfd_rstb", pfd_rstb, 1);  chk(7, "bias_en", bias_en, 1);  chk(8, "vco_en", vco_en, 1);
    chk(9, "div_en", div_en, 1);  chk(10, "div_rstb", div_rstb, 1);  chk(11, "locked", locked, 1);
    chk(12, "wk", {4'd0, wk}, 4);  chk(13, "wpol", wpol, 1);  chk(14, "fast", fast, 1);
    checks++;
  endtask

  always #4210 clk = ~clk;          // 118.75 MHz: 237.5 MHz / 2
  always #4105 fb2 = ~fb2;          // about 121.8 MHz

  initial begin
    #1 rst_n = 1'b0;                // assertion, before any clock edge
    #1 check();
    repeat (4) @(negedge clk) check();
    @(negedge clk) rst_n = 1'b1;
    repeat (400) begin
      @(negedge clk) check();
      reg_addr = reg_addr + 5'd1;   // read every address in turn
    end
    $display("checks %0d", checks);
    $finish;
  end
endmodule
