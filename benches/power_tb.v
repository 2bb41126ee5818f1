// =====================================================================================================
// power_tb.v: the routed controller netlist driven by the RTL run's ports, for its switching activity
// =====================================================================================================
// Plusargs: +stim=FILE (lines "time_ps port value", and "time_ps CHK outputs" with the RTL's outputs
// just before a rising clk edge), +vcd=FILE with +from=T and +to=T (ps): every net of the netlist
// dumped from T_from (every cell's pins), the run ended at T_to. Zero delay (the cell models'
// specify blocks unused).
`timescale 1ps/1ps
module power_tb;
  reg        clk = 0, rst_n = 0, stby = 0, fb2 = 0, vlo = 0, vhi = 0, wlate = 0, reg_we = 0;
  reg  [4:0] reg_addr = 0;
  reg  [7:0] reg_wdata = 0;
  wire [7:0] reg_rdata;
  wire [4:0] band;
  wire [3:0] trim, wk;
  wire [2:0] icp;
  wire       cp_en, pre, pfd_rstb, bias_en, vco_en, div_en, div_rstb, wpol, fast, locked;

  radtank_ctrl dut (
    .clk(clk), .rst_n(rst_n), .stby(stby), .fb2(fb2), .vlo(vlo), .vhi(vhi), .wlate(wlate),
    .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
    .band(band), .trim(trim), .icp(icp), .cp_en(cp_en), .pre(pre), .pfd_rstb(pfd_rstb),
    .bias_en(bias_en), .vco_en(vco_en), .div_en(div_en), .div_rstb(div_rstb), .wk(wk), .wpol(wpol),
    .fast(fast), .locked(locked)
  );

  // The outputs in the order the stimulus file's checks give them (power.py, OUTPUTS).
  wire [33:0] outs = {band, trim, icp, cp_en, pre, pfd_rstb, bias_en, vco_en, div_en, div_rstb, wk, wpol,
                      fast, locked, reg_rdata};

  reg [8*512-1:0] stim, vcd, name;
  reg [63:0]      t, t_from, t_to;
  reg [38:0]      v;
  integer         fd, n, checks, misses;

  initial begin
    checks = 0;  misses = 0;
    if (!$value$plusargs("stim=%s", stim)) begin $display("power_tb: no +stim"); $finish; end
    if (!$value$plusargs("to=%d", t_to)) t_to = 64'hffffffffffffffff;
    fd = $fopen(stim, "r");
    if (fd == 0) begin $display("power_tb: can't open the stimulus"); $finish; end
    while (!$feof(fd)) begin
      n = $fscanf(fd, "%d %s %h\n", t, name, v);
      if (n == 3) begin
        if (t > t_to) begin
          $display("power_tb: checks %0d misses %0d end %0d", checks, misses, $time);
          $finish;
        end
        if (t > $time) #(t - $time);
        case (name)
          "clk":       clk = v[0];
          "rst_n":     rst_n = v[0];
          "stby":      stby = v[0];
          "fb2":       fb2 = v[0];
          "vlo":       vlo = v[0];
          "vhi":       vhi = v[0];
          "wlate":     wlate = v[0];
          "reg_we":    reg_we = v[0];
          "reg_addr":  reg_addr = v[4:0];
          "reg_wdata": reg_wdata = v[7:0];
          "CHK": begin
            checks = checks + 1;
            if (outs !== v) begin
              misses = misses + 1;
              if (misses <= 10) $display("power_tb: at %0d ps outputs %h, the RTL's %h", $time, outs, v);
            end
          end
          default: begin $display("power_tb: unknown port %0s", name); $finish; end
        endcase
      end else if (n != -1) begin
        $display("power_tb: unparsed stimulus line at %0d ps", $time);
        $finish;
      end
    end
    $display("power_tb: checks %0d misses %0d end %0d", checks, misses, $time);
    $finish;
  end

  initial
    if ($value$plusargs("vcd=%s", vcd)) begin
      if (!$value$plusargs("from=%d", t_from)) t_from = 0;
      #(t_from);
      $dumpfile(vcd);
      $dumpvars(2, dut);                 // every cell's pins (OpenSTA annotates pins)
    end
endmodule
