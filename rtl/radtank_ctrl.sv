// =====================================================================================================
// radtank_ctrl.sv: Radtank controller, top
// =====================================================================================================
module radtank_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       stby,
  input  logic       fb2,        // fb / 2 from the analog top
  input  logic       vlo,        // vwin: vctrl below 0.35 V
  input  logic       vhi,        // vwin: vctrl above vdd - 0.35 V
  input  logic       wlate,      // wrel: the release's first fb edge came after the ref edge it answers
  input  logic       reg_we,
  input  logic [4:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,
  output logic [4:0] band,
  output logic [3:0] trim,
  output logic [2:0] icp,        // pump code: icp2 icp1 icp0, 8 levels
  output logic       cp_en,
  output logic       pre,
  output logic       pfd_rstb,
  output logic       bias_en,
  output logic       vco_en,
  output logic       div_en,
  output logic       div_rstb,
  output logic       fast,       // fast relock: the pump's extra current and the filter's smaller resistance
  output logic [3:0] wk,         // wake code (wrel's clear state), half ILFD periods a step, 8 the middle
  output logic       wpol,       // 1: the ILFD's polarity swapped into the release and the chain
  output logic       locked
);
  logic rst_s;                     // reset of the clk domain, released on clk
  logic stby_s, vlo_s, vhi_s, wlate_s;

  rt_rstsync u_rst  (.clk(clk), .arst_n(rst_n), .rst_n(rst_s));
  rt_sync    u_stby (.clk(clk), .rst_n(rst_s), .d(stby), .q(stby_s));
  rt_sync    u_vlo  (.clk(clk), .rst_n(rst_s), .d(vlo),  .q(vlo_s));
  rt_sync    u_vhi  (.clk(clk), .rst_n(rst_s), .d(vhi),  .q(vhi_s));
  rt_sync    u_wl   (.clk(clk), .rst_n(rst_s), .d(wlate), .q(wlate_s));

  logic        cnt_start, cnt_busy, cnt_done, cnt_valid;
  logic [11:0] cnt_len, cnt_value;

  rt_fbcount u_cnt (
    .clk(clk), .rst_n(rst_s), .fb2(fb2), .start(cnt_start), .len(cnt_len),
    .busy(cnt_busy), .done(cnt_done), .count(cnt_value), .valid(cnt_valid)
  );

  logic        restart, lol_clr, load, shift_pend;
  logic [3:0]  win0, win1, win2, winl, seed_trim, state_code;
  logic [7:0]  winc, step, wake;
  logic [4:0]  shift_host, shift;
  logic [2:0]  seed_pump;
  logic        lol, cal_fail, div_fail, cmp_fail, bchk;
  logic [3:0]  wkcode, wk_use;
  logic        wkoff, wk_ok, wk_fail;
  logic [7:0]  flen;

  rt_regs u_regs (
    .clk(clk), .rst_n(rst_s), .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata),
    .reg_rdata(reg_rdata), .restart(restart), .lol_clr(lol_clr), .load(load),
    .win0(win0), .win1(win1), .win2(win2), .winl(winl), .winc(winc), .step(step), .wake(wake),
    .shift_pend(shift_pend), .shift_host(shift_host), .band(band), .seed_trim(seed_trim),
    .seed_pump(seed_pump), .locked(locked), .lol(lol), .cal_fail(cal_fail), .div_fail(div_fail),
    .cmp_fail(cmp_fail), .bchk(bchk), .wlate(wlate_s), .wkcode(wkcode), .wkoff(wkoff),
    .wk_use(wk_use), .wk_ok(wk_ok), .wk_fail(wk_fail), .flen(flen), .state_code(state_code), .trim(trim),
    .shift(shift), .last_count(cnt_value),   // the counter holds the last window's
    .last_valid(cnt_valid)                  // count and flag until the next one ends
  );

  rt_seq u_seq (
    .clk(clk), .rst_n(rst_s), .stby(stby_s), .vlo(vlo_s), .vhi(vhi_s),
    .restart(restart), .lol_clr(lol_clr), .wlate(wlate_s), .wkcode(wkcode), .wkoff(wkoff), .flen(flen),
    .cnt_start(cnt_start), .cnt_len(cnt_len), .cnt_busy(cnt_busy), .cnt_done(cnt_done),
    .cnt_valid(cnt_valid), .cnt_value(cnt_value),
    .load(load), .win0(win0), .win1(win1), .win2(win2), .winl(winl), .winc(winc), .step(step),
    .wake(wake), .shift_pend(shift_pend), .shift_host(shift_host), .seed_trim(seed_trim),
    .band(band), .trim(trim), .cp_en(cp_en), .pre(pre), .pfd_rstb(pfd_rstb), .bias_en(bias_en),
    .vco_en(vco_en), .div_en(div_en), .div_rstb(div_rstb), .fast(fast), .wk(wk), .wpol(wpol),
    .locked(locked), .lol(lol), .cal_fail(cal_fail), .div_fail(div_fail),
    .cmp_fail(cmp_fail), .bchk(bchk), .state_code(state_code), .shift(shift),
    .wk_use(wk_use), .wk_ok(wk_ok), .wk_fail(wk_fail)
  );

  // The pump code of the current band, registered like every other output.
  always_ff @(posedge clk or negedge rst_s)
    if (!rst_s) icp <= 3'd0;
    else        icp <= seed_pump;
endmodule
