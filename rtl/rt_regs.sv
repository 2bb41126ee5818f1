// =====================================================================================================
// rt_regs.sv: register block
// =====================================================================================================
module rt_regs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        reg_we,
  input  logic [4:0]  reg_addr,
  input  logic [7:0]  reg_wdata,
  output logic [7:0]  reg_rdata,
  // to the sequencer
  output logic        restart,        // CTRL bit 0 written 1 (a pulse of one clk)
  output logic        lol_clr,        // CTRL bit 1 written 1 (a pulse of one clk)
  input  logic        load,
  output logic [3:0]  win0, win1, win2, winl,   // log2 of the windows, working
  output logic [7:0]  winc,                     // calibration window, clk cycles, working
  output logic [7:0]  step,                     // bank step, 2^-15 of frequency, working
  output logic [7:0]  wake,                     // wake wait, clk cycles
  output logic        shift_pend,
  output logic [4:0]  shift_host,
  input  logic [4:0]  band,
  output logic [3:0]  seed_trim,                // working seed of band
  output logic [2:0]  seed_pump,                // working pump code of band
  // status
  input  logic        locked, lol, cal_fail, div_fail,
  input  logic        cmp_fail, bchk,
  input  logic        wlate,                    // synchronised, live
  output logic [3:0]  wkcode,                   // WKCODE
  output logic        wkoff,                    // CTRL bit 2
  output logic [7:0]  flen,                     // FASTLEN: clk cycles of the fast relock setting
  input  logic [3:0]  wk_use,
  input  logic        wk_ok, wk_fail,
  input  logic [3:0]  state_code,
  input  logic [3:0]  trim,
  input  logic [4:0]  shift,
  input  logic [11:0] last_count,
  input  logic        last_valid
);
  `include "seed_table.svh"

  localparam logic [4:0] A_CTRL = 5'h00, A_STATUS = 5'h01, A_BAND = 5'h02, A_TRIM = 5'h03,
                         A_PUMP = 5'h04, A_WIN0 = 5'h05, A_WIN1 = 5'h06, A_WIN2 = 5'h07,
                         A_WINL = 5'h08, A_WINC = 5'h09, A_STEP = 5'h0a, A_WAKE = 5'h0b,
                         A_SIDX = 5'h0c, A_STRIM = 5'h0d, A_SPUMP = 5'h0e, A_SHIFT = 5'h0f,
                         A_CNTL = 5'h10, A_CNTH = 5'h11, A_STAT2 = 5'h14, A_SHIFTW = 5'h15,
                         A_WKCODE = 5'h12, A_WKCAL = 5'h13, A_FAST = 5'h16;

  // Windows of the Radtank architecture, section Logic: 64, 128, 512 for the search, 64 for lock,
  // about 80 for calibration (a code one step past its lock edge then misses by 2 counts or more).
  localparam logic [3:0] WIN0_RESET = 4'd6, WIN1_RESET = 4'd7, WIN2_RESET = 4'd9, WINL_RESET = 4'd6;
  localparam logic [7:0] WINC_RESET = 8'd80;

  logic [3:0]   h_win0, h_win1, h_win2, h_winl;
  logic [7:0]   h_winc, h_step;
  logic [4:0]   sidx;
  // One copy of each seed table (Radtank architecture, section Logic, "Size"). The sequencer reads the
  // seeds only from a search's start to the end of its band calibration (states PREP, SEARCH, BRANCH,
  // CAL: "run" below). Every host write to STRIM or SPUMP goes first into its table's hold, one slot
  // a table (band and value), which alone writes the table:
  //   - a write outside a run is written into the table on the next cycle;
  //   - a write in a run stays held, and is written into the table at the next start (load), so that
  //     a write during a search or calibration takes effect at its next start.
  // A second write to the same table while one is held from a run:
  //   - in a run, the newer replaces the held one (its band and value; the older write is lost, and
  //     its entry reads the table again);
  //   - outside a run (standby, the closed loop, a failure), the held write is written into the table
  //     in that cycle and the new one on the next (the new one wins on the same entry).
  // STRIM and SPUMP read the held value while one is held at SIDX, else the table (T4). The pump code
  // of the band in use follows the table: a write outside a run reaches it a cycle later.
  logic [127:0] t_trim;              // band b at [4*b +: 4]
  logic [95:0]  t_pump;              // band b at [3*b +: 3]
  logic         ht_v, hp_v;          // a write held for the trim table, for the pump table
  logic         ht_r, hp_r;          // it came in a run: held to the next start
  logic [4:0]   ht_i, hp_i;          // its band
  logic [3:0]   ht_d;                // its trim code
  logic [2:0]   hp_d;                // its pump code
  logic         run;                 // the seeds are in use: a search or band calibration runs
  logic         we_t, we_p;          // host writes of STRIM, SPUMP
  logic         ht_put, hp_put;      // the held write goes into its table at this edge
  logic [1:0]   h_ctrl;              // CTRL bits 1:0 as last written: they act at the write, and read back (T4)
  logic         ctrl_w;              // high on the cycle after a CTRL write, when restart and lol_clr are h_ctrl
  logic [2:0]   w0, w1, w2, wl;      // working windows' log2 less 4 (each held to 4..11 at load)

  // A window's log2 is held to 4..11 (16 to 2048 cycles, inside the 12-bit count).
  function automatic logic [3:0] wclamp(input logic [3:0] w);
    return (w < 4'd4) ? 4'd4 : (w > 4'd11) ? 4'd11 : w;
  endfunction

  // Clock gates (Radtank architecture, section Logic, "Size"): each group of registers below sees a
  // clock edge only on a cycle that can change it.
  logic gclk_h, gclk_w, gclk_hold;
  rt_cg u_cg_h    (.clk(clk), .en(reg_we || ctrl_w || load), .gclk(gclk_h));
  rt_cg u_cg_w    (.clk(clk), .en(load), .gclk(gclk_w));
  rt_cg u_cg_hold (.clk(clk), .en(we_t || we_p || ht_put || hp_put), .gclk(gclk_hold));

  // Host registers: a write, and the pulses and flags that a write sets, clear on the next edge.
  always_ff @(posedge gclk_h or negedge rst_n)
    if (!rst_n) begin
      h_win0 <= WIN0_RESET;  h_win1 <= WIN1_RESET;  h_win2 <= WIN2_RESET;  h_winl <= WINL_RESET;
      h_winc <= WINC_RESET;  h_step <= BANK_STEP_RESET;  wake <= WAKE_WAIT_RESET;
      sidx <= 5'd0;
      shift_host <= 5'd0;  shift_pend <= 1'b0;
      ctrl_w <= 1'b0;  h_ctrl <= 2'd0;  wkoff <= 1'b0;  wkcode <= 4'd8;  flen <= FAST_LEN_RESET;
    end else begin
      ctrl_w <= 1'b0;
      if (load) shift_pend <= 1'b0;
      if (reg_we)
        case (reg_addr)
          A_CTRL:  begin
                     ctrl_w <= 1'b1;  h_ctrl <= reg_wdata[1:0];  wkoff <= reg_wdata[2];
                   end
          A_WKCODE: wkcode <= reg_wdata[3:0];
          A_WIN0:  h_win0 <= reg_wdata[3:0];
          A_WIN1:  h_win1 <= reg_wdata[3:0];
          A_WIN2:  h_win2 <= reg_wdata[3:0];
          A_WINL:  h_winl <= reg_wdata[3:0];
          A_WINC:  h_winc <= reg_wdata;
          A_STEP:  h_step <= reg_wdata;
          A_WAKE:  wake <= reg_wdata;
          A_FAST:  flen <= reg_wdata;          // acts at the next restart or band correction
          A_SIDX:  sidx <= reg_wdata[4:0];
          A_SHIFT: begin shift_host <= reg_wdata[4:0]; shift_pend <= 1'b1; end
          default: ;
        endcase
    end

  assign restart = ctrl_w && h_ctrl[0];
  assign lol_clr = ctrl_w && h_ctrl[1];

  // Working copies of the windows and the bank step, loaded at the start of each search; a window's
  // log2 is held as its offset from 4.
  always_ff @(posedge gclk_w or negedge rst_n)
    if (!rst_n) begin
      w0 <= 3'(WIN0_RESET - 4'd4);  w1 <= 3'(WIN1_RESET - 4'd4);  w2 <= 3'(WIN2_RESET - 4'd4);
      wl <= 3'(WINL_RESET - 4'd4);
      winc <= WINC_RESET;  step <= BANK_STEP_RESET;
    end else if (load) begin
      w0 <= 3'(wclamp(h_win0) - 4'd4);  w1 <= 3'(wclamp(h_win1) - 4'd4);
      w2 <= 3'(wclamp(h_win2) - 4'd4);  wl <= 3'(wclamp(h_winl) - 4'd4);
      winc <= (h_winc < 8'd16) ? 8'd16 : h_winc;
      step <= (h_step == 8'd0) ? 8'd1 : h_step;
    end

  assign win0 = {1'b0, w0} + 4'd4;
  assign win1 = {1'b0, w1} + 4'd4;
  assign win2 = {1'b0, w2} + 4'd4;
  assign winl = {1'b0, wl} + 4'd4;

  // ---- the seed tables and their held writes ----------------------------------------------------
  assign run  = (state_code == 4'd2) || (state_code == 4'd3) || (state_code == 4'd4) ||
                (state_code == 4'd5);                    // PREP, SEARCH, BRANCH, CAL (rt_seq's codes)
  assign we_t = reg_we && (reg_addr == A_STRIM);
  assign we_p = reg_we && (reg_addr == A_SPUMP);

  // The hold goes into its table at the start (load, on PREP's last cycle, itself in a run), on
  // the cycle after a write outside a run, or at a new write outside a run; a new write at that edge
  // takes its place. Each entry is written by the hold alone: enabled flip-flops, no data mux.
  assign ht_put = ht_v && (load || !ht_r || (we_t && !run));
  assign hp_put = hp_v && (load || !hp_r || (we_p && !run));

  always_ff @(posedge gclk_hold or negedge rst_n)
    if (!rst_n) begin
      ht_v <= 1'b0;  ht_r <= 1'b0;  ht_i <= 5'd0;  ht_d <= 4'd0;
      hp_v <= 1'b0;  hp_r <= 1'b0;  hp_i <= 5'd0;  hp_d <= 3'd0;
    end else begin
      if (ht_put) ht_v <= 1'b0;
      if (we_t) begin ht_v <= 1'b1;  ht_r <= run;  ht_i <= sidx;  ht_d <= reg_wdata[3:0]; end
      if (hp_put) hp_v <= 1'b0;
      if (we_p) begin hp_v <= 1'b1;  hp_r <= run;  hp_i <= sidx;  hp_d <= reg_wdata[2:0]; end
    end

  // The tables on the hold's clock: an entry is written only on a cycle that the hold's gate opens.
  always_ff @(posedge gclk_hold or negedge rst_n)
    if (!rst_n) begin
      t_trim <= SEED_TRIM_RESET;
      t_pump <= SEED_PUMP_RESET;
    end else
      for (int b = 0; b < 32; b++) begin
        if (ht_put && ht_i == 5'(b)) t_trim[4*b +: 4] <= ht_d;
        if (hp_put && hp_i == 5'(b)) t_pump[3*b +: 3] <= hp_d;
      end

  assign seed_trim = t_trim[4*band +: 4];
  assign seed_pump = t_pump[3*band +: 3];

  // Every writable register reads back what was written (T4); what the sequencer works with is
  // read in the read-only registers (STATUS, BAND, TRIM, PUMP, SHIFTW, the counts).
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reg_rdata <= 8'd0;
    else
      case (reg_addr)
        A_CTRL:   reg_rdata <= {5'd0, wkoff, h_ctrl};
        A_STATUS: reg_rdata <= {state_code, div_fail, cal_fail, lol, locked};
        A_BAND:   reg_rdata <= {3'd0, band};
        A_TRIM:   reg_rdata <= {4'd0, trim};
        A_PUMP:   reg_rdata <= {5'd0, seed_pump};
        A_WIN0:   reg_rdata <= {4'd0, h_win0};
        A_WIN1:   reg_rdata <= {4'd0, h_win1};
        A_WIN2:   reg_rdata <= {4'd0, h_win2};
        A_WINL:   reg_rdata <= {4'd0, h_winl};
        A_WINC:   reg_rdata <= h_winc;
        A_STEP:   reg_rdata <= h_step;
        A_WAKE:   reg_rdata <= wake;
        A_FAST:   reg_rdata <= flen;
        A_SIDX:   reg_rdata <= {3'd0, sidx};
        A_STRIM:  reg_rdata <= {4'd0, (ht_v && ht_i == sidx) ? ht_d : t_trim[4*sidx +: 4]};
        A_SPUMP:  reg_rdata <= {5'd0, (hp_v && hp_i == sidx) ? hp_d : t_pump[3*sidx +: 3]};
        A_SHIFT:  reg_rdata <= {3'd0, shift_host};
        A_STAT2:  reg_rdata <= {4'd0, wlate, wk_fail, bchk, cmp_fail};
        A_WKCODE: reg_rdata <= {4'd0, wkcode};
        A_WKCAL:  reg_rdata <= {wk_fail, wk_ok, 2'd0, wk_use};
        A_SHIFTW: reg_rdata <= {3'd0, shift};
        A_CNTL:   reg_rdata <= last_count[7:0];
        A_CNTH:   reg_rdata <= {last_valid, 3'd0, last_count[11:8]};
        default:  reg_rdata <= 8'd0;
      endcase
endmodule
