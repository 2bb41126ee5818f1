// =====================================================================================================
// rt_seq.sv: sequencer: search, calibration, lock, standby, wake
// =====================================================================================================
module rt_seq (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        stby,              // synchronised
  input  logic        vlo,               // synchronised: vctrl below 0.35 V
  input  logic        vhi,               // synchronised: vctrl above vdd - 0.35 V
  input  logic        restart,           // register pulses
  input  logic        lol_clr,
  input  logic        wlate,             // synchronised: the release's first fb edge came after its ref edge
  input  logic [3:0]  wkcode,            // WKCODE: the wake code the calibration starts from
  input  logic        wkoff,             // CTRL bit 2: no wake calibration, WKCODE's code is used
  input  logic [7:0]  flen,              // FASTLEN: clk cycles of the fast relock setting (0: the mode off)
  // window counter
  output logic        cnt_start,
  output logic [11:0] cnt_len,
  input  logic        cnt_busy,
  input  logic        cnt_done,
  input  logic        cnt_valid,
  input  logic [11:0] cnt_value,
  // working configuration
  output logic        load,
  input  logic [3:0]  win0, win1, win2, winl,
  input  logic [7:0]  winc, step, wake,
  input  logic        shift_pend,
  input  logic [4:0]  shift_host,
  input  logic [3:0]  seed_trim,         // working seed table entry of band
  // to the analog top
  output logic [4:0]  band,
  output logic [3:0]  trim,
  output logic        cp_en, pre, pfd_rstb, bias_en, vco_en, div_en, div_rstb,
  output logic        fast,              // the pump's and filter's fast relock setting
  output logic [3:0]  wk,                  // wake code: the release's first fb edge, half ILFD periods
  output logic        wpol,              // 1: the ILFD's polarity swapped into the release (a trial)
  // status
  output logic        locked, lol, cal_fail, div_fail,
  output logic        cmp_fail,          // vlo and vhi high together: the window comparators failed (T3)
  output logic        bchk,              // the last wake began with a band check (vctrl railed at wake)
  output logic [3:0]  state_code,
  output logic [4:0]  shift,
  output logic [3:0]  wk_use,            // the wake code of every release: calibrated, or WKCODE's
  output logic        wk_ok, wk_fail     // the calibration found the sign change / ran off its codes
);
  `include "seed_table.svh"

  // Waits, in clk cycles (8.1 ns at 246.875 MHz / 2, 8.42 ns at 237.5 MHz / 2).
  // The timer holds the longest wait, wake + PRE_WAIT = 255 + 64 = 319 clk: 9 bits.
  localparam logic [8:0]  BIAS_WAIT = 9'd16;    // bias reference settles (~130 ns) before the core
  localparam logic [8:0]  PRE_WAIT  = 9'd64;    // pre pulls vctrl to vdd/2 through r_pre (4.6 kohm)
                                                // into C1: 0.52 us, 3.3 time constants, leaves
                                                // 4% of the start offset (< 0.03% of frequency)
  localparam logic [8:0]  SETTLE    = 9'd1;      // after a trim or band change, before a gate opens;
                                                // the gate's synchroniser adds 2 fb2 periods more
  localparam logic [8:0]  DRST      = 9'd4;      // divider chain held in reset before its release
  localparam logic [8:0]  RAIL_T    = 9'd256;   // railed for 256 clk >= 2.07 us: loss of lock; the
                                                // timer counts down on a cycle off the rail, so a
                                                // slip's few clk off it do not restart it (T2)
  localparam logic [3:0]  CMP_T     = 4'd8;     // vlo and vhi high together for 8 clk: comparator failure
  // Wake calibration trial: div_rstb rises on clk edge c; the release samples it on the ref edge
  // after c and its first fb edge answers the next ref edge, at c + 1 clk, within +-1.4 ns over the
  // codes and corners; wlate is valid 2 clk after that edge (c + 3 clk + 1.4 ns), the synchroniser's
  // first flop takes it at c + 4 (5.3 ns or more to spare at 123.4 MHz) and the sequencer reads it
  // at c + 6: WL_WAIT cycles after the state's own edge, one before c.
  localparam logic [8:0]  WL_WAIT   = 9'd6;
  localparam logic [8:0]  WK_HOLD   = DRST - 9'd1;   // a trial's hold: div_rstb low for DRST clk
  localparam logic [4:0]  ACQ_MAX   = 5'd16;    // lock windows without lock before a full search
  localparam logic [4:0]  BAND0     = 5'd16;    // the search counts band 16 first
  localparam logic [4:0]  BRANCH_MIN_RUN = 5'd4;   // see the branch scan below

  typedef enum logic [3:0] {
    S_OFF     = 4'd0,  S_BIAS    = 4'd1,  S_PREP    = 4'd2,  S_SEARCH = 4'd3,
    S_BRANCH  = 4'd4,  S_CAL     = 4'd5,  S_RELEASE = 4'd6,  S_ACQUIRE = 4'd7,
    S_LOCKED  = 4'd8,  S_STBY    = 4'd9,  S_WAKE    = 4'd10, S_FAIL    = 4'd11,
    S_WCHK    = 4'd12, S_WKCAL   = 4'd13
  } state_t;
  typedef enum logic [2:0] {P_INIT, P_SET, P_WAIT, P_DIV, P_NEXT, P_SCAN} ph_t;

  state_t      st;
  ph_t         ph;
  logic [8:0]  tmr;
  assign state_code = st;

  // The counter's window: winc's (16..255), or a power of two 2^(4 + len_v[2:0]) (every window's log2
  // is held to 4..11 at load), so 9 bits hold what cnt_len's 12 carry. Either is held from the window's
  // start to its end: a load in between moves neither.
  logic        len_w;             // 1: winc's window, len_v = winc; 0: 2^(4 + len_v[2:0])
  logic [7:0]  len_v;
  assign cnt_len = len_w ? {4'd0, len_v} : (12'd16 << len_v[2:0]);
  function automatic logic [8:0] len_pow2(input logic [3:0] w);   // the window 2^w, w in 4..11
    return {1'b0, 5'd0, 3'(w - 4'd4)};
  endfunction

  // ---- seeds: the working table entry plus the seed shift, held to 0..15 ------------------------
  logic signed [6:0] seed_sum;
  logic [3:0]        seed, seed_dn, seed_up;
  assign seed_sum = $signed({3'd0, seed_trim}) + $signed({{2{shift[4]}}, shift});
  assign seed     = (seed_sum < 0) ? 4'd0 : (seed_sum > 7'sd15) ? 4'd15 : seed_sum[3:0];
  assign seed_dn  = (seed == 4'd0)  ? seed : seed - 4'd1;
  assign seed_up  = (seed == 4'd15) ? seed : seed + 4'd1;

  function automatic logic near(input logic [11:0] a, input logic [11:0] b);
    logic [12:0] d;
    d = {1'b0, a} - {1'b0, b};                   // a - b, exact in 13 bits: one subtractor
    return (d == 13'd0) || (d == 13'd1) || (d == 13'h1fff);
  endfunction

  // ---- search -------------------------------------------------------------------------------------
  logic [1:0]  k;                 // search step: windows win0, win1, win2
  logic [1:0]  tri_i;             // count at seed, seed - 1, seed + 1
  logic        single;            // after the wrong-seed branch: one count at the found centre
  logic        branched;          // the branch ran in this search: calibration needs seed +- 2 only
  logic [4:0]  br_band;           // the band the branch calibrated (the seed whose count c0 the branch
                                  // was entered with is seed itself: band, shift and the band's table
                                  // entry hold still through the branch)
  logic [11:0] c0;                // the count at seed
  logic signed [1:0] c1d;         // the count at seed - 1 less c0: -1, 0 or +1 (any other is the branch)
  // c0 and c1d, then the division's dividend dr (below), in one register: c0 and c1d live from the
  // seed's count to the division's start (P_INIT, which reads c0 as it writes dr; a branch between
  // leaves it alone), dr from there to the end of refc's product, and a band's counts begin again
  // with the seed's, which writes c0 before it is read.
  logic [13:0] cd;
  assign c0  = cd[11:0];
  assign c1d = cd[13:12];
  logic [11:0] c1;
  assign c1 = c0 + 12'(c1d);
  logic [3:0]  wsel;               // the search's window, log2
  assign wsel = (k == 2'd0) ? win0 : (k == 2'd1) ? win1 : win2;

  // round(eps / step), eps = (c0 - W) * 2^15 / W, by repeated subtraction (|jump| <= 31). The
  // dividend is held to 14 bits: from 12,127 = 4,095 + 31 * 255 + 127 up the quotient is 31 and the
  // remaining error clamps at 4,095 whatever it is, so the cap changes no result.
  localparam logic [13:0] DR_MAX = 14'h3fff;
  logic [13:0] dr;
  assign dr = cd;
  logic [23:0] dr_full;
  logic [4:0]  dq;
  logic        dneg;
  logic signed [12:0] e_c0;
  logic [11:0]        e_mag;
  logic signed [14:0] rem;
  logic signed [12:0] erem;       // remaining error at the chosen band, 2^-15 of frequency: dr and dneg
                                  // hold it from the search's end to the next search's first count
  assign e_c0  = $signed({1'b0, c0}) - $signed({1'b0, (12'd1 << wsel)});
  assign e_mag = e_c0[12] ? 12'(-e_c0) : 12'(e_c0);
  assign dr_full = ({12'd0, e_mag} << (5'd15 - {1'b0, wsel})) + {17'd0, step[7:1]};
  assign rem   = $signed({1'b0, dr}) - $signed({7'd0, step[7:1]});

  logic signed [5:0]  jump;
  logic signed [6:0]  band_j;
  logic [4:0]         band_new;
  assign jump     = dneg ? -$signed({1'b0, dq}) : $signed({1'b0, dq});
  assign band_j   = $signed({2'd0, band}) + jump;
  assign band_new = (band_j < 0) ? 5'd0 : (band_j > 7'sd31) ? 5'd31 : band_j[4:0];

  // ---- calibration and the wrong-seed branch ---------------------------------------------------------
  logic [3:0]   lo, hi, cur;
  logic [15:0]  dn, okm;          // calibration: codes counted, codes that count right; the branch,
                                  // which ends before any calibration starts, keeps in dn the codes
                                  // that gave a count
  logic [8:0]   refc;             // the band's accepted count scaled to the calibration window:
                                  // winc +- 32 at most (|erem| <= 4095 of 2^15), so 9 bits
  // refc = winc + round(erem * winc / 2^15) = winc + floor((erem * winc + 2^14) / 2^15). The product
  // is formed one bit b_i of winc a cycle, lowest first, in the 8 cycles after the search's end, and
  // each step halves what it holds: macc <- floor((macc + b_i * erem + r_i) / 2), r_7 = 2^7, r_i = 0
  // below. As floor(floor(x / 2^i) / 2) = floor(x / 2^(i+1)), it ends at
  // floor((erem * winc + 2^14) / 2^8), and refc takes 7 more halvings of it: the rounding is exact,
  // and the accumulator holds erem's scale (14 bits) where the whole product took 22. The calibration
  // reads refc at the end of its first window, 16 cycles or more later (winc >= 16), so one adder
  // serves where a multiplier stood.
  logic signed [13:0] macc;       // |macc| <= 4095 before the last step, (4095 + 4095 + 128) / 2 after
  logic [3:0]   mi;               // bits of winc still to take
  logic [4:0]   si;               // scan index
  logic [3:0]   bs, crs;          // best run start, current run start (si - cl: not a register)
  logic [4:0]   bl, cl;           // best run length, current run length
  assign crs = 4'(si[3:0] - cl[3:0]);   // read only with cl != 0, when si <= hi <= 15
  // The branch and the calibration never run at once (the branch ends before any calibration
  // starts), and each sets these before it reads them, so they share two registers as they share dn:
  // run_s, a run's first code (rs, the branch's run; bs, the calibration's longest), and run_n, the
  // length of the codes that end at si (tl, the branch's stretch of equal counts; cl, the
  // calibration's current run).
  logic [3:0]   run_s;
  logic [4:0]   run_n;
  assign bs = run_s;
  assign cl = run_n;
  // The branch keeps each code's count only as its step from the code below: every rule of its scan
  // compares a code with the code next to it or with a run whose span is 1 and which ends next to it,
  // so no threshold lies more than 2 counts away, and a step held to -4..+3 decides each rule as the
  // whole count would. The counts at the two ends of the codes swept so far give the next step.
  logic [47:3]  bd;               // branch: count of code i less count of code i - 1 at [3*i +: 3],
                                  // i = 1..15, each count saturated at 255, the step at -4..+3
  logic [47:0]  bdz;              // bd with a zero step at code 0 (never read as one)
  assign bdz = {bd, 3'b000};
  logic [7:0]   e_lo, e_hi;       // branch: counts of codes lo and hi, saturated at 255
  // e_lo and e_hi share one register with refc's product: the product starts at the search's end,
  // after its last branch, and is read only in the calibration that follows; each branch sets both
  // counts at its first code before it reads them.
  logic [15:0]  em;
  assign e_lo = em[7:0];
  assign e_hi = em[15:8];
  assign macc = em[13:0];
  logic         side;             // branch: next code above (1) or below (0). The sides alternate
  assign side = !(hi[0] ^ lo[0]); // from lo = hi, above first, and each widens hi - lo by one: above
                                  // while hi - lo is even
  logic [3:0]   rs;               // branch scan: run start, span, length, its left neighbour
  assign rs = run_s;
  logic signed [6:0] rmin, rmax, lc, pc;   // scan values: counts less the count of code lo, which
                                           // lie within 15 steps of -4..+3 of it
  logic         rd;               // rmax - rmin: a run's span is 0 or 1, so rmax is rmin + rd
  assign rmax = rmin + 7'(rd);
  logic [4:0]   rlen;             // the run's codes rs..si - 1 while one stands (rv)
  logic         rv;
  assign rlen = rv ? 5'(si - {1'b0, rs}) : 5'd0;
  // The run's left neighbour rs - 1 (lex: it was scanned, lv its flag, lc its value) and the code
  // before si (pv, pc) are read only when they were scanned in this scan (rs or si above lo): their
  // flags are dn, and code si - 1's value is si's less the step into si.
  logic         lex, lv, pv;
  assign lex = (rs != lo);
  assign lv  = dn[4'(rs - 4'd1)];
  assign pv  = dn[4'(si[3:0] - 4'd1)];

  logic [7:0]   c_sat;            // the window's count saturated at 255
  assign c_sat = (cnt_value > 12'd255) ? 8'd255 : cnt_value[7:0];
  logic [15:0]  cal_mask;         // calibration: the codes lo..hi
  assign cal_mask = (16'hffff << lo) & (16'hffff >> (4'd15 - hi));
  assign erem   = dneg ? ((rem > 15'sd4095) ? -13'sd4095 : -13'(rem))
                       : ((rem > 15'sd4095) ?  13'sd4095 :  13'(rem));
  assign refc   = 9'(12'(winc) + 12'(macc >>> 7));

  // Branch scan over the codes counted so far, lo..hi, lowest first. A run is 4 codes or more whose
  // counts agree within +-1 (span <= 1); it is bounded when the codes on both sides of it (or the
  // ends of the trim range) read outside that span on their own side (the ILFD's frequency moves one way with the trim code, TRIM_FALLING:
  // down as the code rises, so locked codes read a plateau between higher counts below it and lower
  // counts above it), or gave no count. A free-running code steps about 1.3% (1 count or more on 80
  // cycles) from the next, so 4 free-running codes never read within +-1 of each other, while a
  // locked run spans 5 codes or more (each code locks over >= +-2.5% of input plus the band's span).
  function automatic logic signed [7:0] sx(input logic signed [6:0] v);
    return {v[6], v};
  endfunction
  // A step between two saturated counts, held to -4..+3.
  function automatic logic [2:0] step3(input logic [7:0] a, input logic [7:0] b);   // a - b
    logic signed [8:0] d;
    d = $signed({1'b0, a}) - $signed({1'b0, b});
    return (d > 9'sd3) ? 3'b011 : (d < -9'sd4) ? 3'b100 : d[2:0];
  endfunction
  logic signed [6:0] sc;          // scan value and flag of code si
  logic       sv;
  logic signed [6:0] sr;          // the scan's running value: sc
  logic [2:0] nstep;              // the step from code si to code si + 1
  assign sc    = sr;
  assign sv    = dn[si[3:0]];
  assign nstep = (si[3:0] == 4'd15) ? 3'd0 : bd[3*(si[3:0] + 4'd1) +: 3];   // no code 16: no step (the scan
                                                                            // reads no value past code 15)
  assign pc    = sr - 7'($signed(bdz[3*si[3:0] +: 3]));
  logic signed [6:0] smin, smax;
  assign smin = (sc < rmin) ? sc : rmin;
  assign smax = (sc > rmax) ? sc : rmax;
  logic s_ext, s_rmiss, s_lmiss;
  assign s_ext   = (rlen != 5'd0) && sv && ((sx(smax) - sx(smin)) <= 8'sd1);
  assign s_rmiss = !sv || (TRIM_FALLING ? (sx(sc) + 8'sd1 <= sx(rmin)) : (sc > rmax));
  assign s_lmiss = !lv || (TRIM_FALLING ? (lc > rmax) : (sx(lc) + 8'sd1 <= sx(rmin)));
  logic [4:0] tl;                 // stretch of equal counts ending at the last code scanned, codes
  logic signed [6:0] tv, tb;      //   si - tl..si - 1: its length and count (code si - 1's, pc), the
  logic       tbv, tbx;           //   count before it, that count's flag, and whether that code was
                                  //   scanned; all but tl read only while tl != 0
  assign tl  = run_n;
  logic [3:0] ts;                 // the stretch's first code
  assign ts  = 4'(si - tl);
  assign tv  = pc;
  assign tb  = pc - 7'($signed(bdz[3*ts +: 3]));
  assign tbv = dn[4'(ts - 4'd1)];
  assign tbx = (ts != lo);
  logic signed [6:0] smin_t, smax_t;
  assign smin_t = (sc < tv) ? sc : tv;
  assign smax_t = (sc > tv) ? sc : tv;
  logic [3:0] b_centre;
  assign b_centre = rs + 4'((rlen - 5'd1) >> 1);
  // The end of the trim range bounds a run that reaches it (code 0 or 15).
  logic b_end, b_lbound, b_found;
  assign b_end    = si > {1'b0, hi};
  assign b_lbound = lex ? s_lmiss : (rs == 4'd0);
  assign b_found  = (rlen >= BRANCH_MIN_RUN) && b_lbound &&
                    (b_end ? (hi == 4'd15) : (!s_ext && s_rmiss));
  // A run of 2 codes or more that is bounded on one side and open on the other (it reaches the end
  // of the codes counted so far) tells the sweep which side to extend: the other side is not swept
  // while it stands, so a seed at one edge of its run is not swept symmetrically.
  logic need_up, need_dn;

  // ---- lock ---------------------------------------------------------------------------------------
  logic [1:0]  good;              // successive good lock windows before the one that locks: 0..3
  logic [3:0]  acq_n;             // lock windows without lock: 0..ACQ_MAX - 1
  logic        rail_seen;         // vlo or vhi during the window
  logic [8:0]  rlo_t, rhi_t;      // cycles railed low, high
  logic        corrected;         // one band step since the search or the last loss of lock
  logic        hold;              // locked since the last search: standby is a hold. Cleared on
                                  // every entry to PREP and to the failed state, so that a standby
                                  // in a search's preset (a restart, a failed correction) or in a
                                  // failure wakes to a cold start (Radtank design review, T31)
  logic [1:0]  nc;                // successive windows that were no count
  logic        stby_a;            // first cycle of standby: pump and PFD off, chain still on
  logic [3:0]  both_t;            // cycles with vlo and vhi high together
  logic [3:0]  wk_start;          // WKCODE's code at the start of this search: wk_use, which holds it
  assign wk_start = wk_use;       // from then to the end of the wake calibration, the only reader
  logic [3:0]  wk_try;            // the code of the calibration's trials
  logic        wpol_try, late0;   // the trial's polarity; the wpol = 0 trial read late
  logic [3:0]  wk_steps;          // code steps taken by the calibration
  logic        wk_pend;           // the wake calibration is due in this cold start
  logic [8:0]  ft;                // fast relock: clk cycles of the fast setting and the switch's hold
                                  // still to run (FASTLEN + FAST_HOLD from a restart)
  logic [8:0]  ft_load;           // what a restart loads: 0 with FASTLEN = 0 (the mode off)
  assign ft_load = (flen == 8'd0) ? 9'd0 : {1'b0, flen} + {5'd0, FAST_HOLD};

  // Band one step toward the rail: vctrl high wants a higher frequency, and band code up lowers it.
  logic        toward_ok;
  logic [4:0]  band_rail;
  logic        up_band;
  assign up_band   = (rhi_t == RAIL_T) ? !KVCO_RISING : KVCO_RISING;
  assign toward_ok = up_band ? (band != 5'd31) : (band != 5'd0);
  assign band_rail = up_band ? band + 5'd1 : band - 5'd1;
  logic railed;
  assign railed = (rhi_t == RAIL_T) || (rlo_t == RAIL_T);

  logic counting;
  assign counting = (st == S_SEARCH) || (st == S_BRANCH) || (st == S_CAL) ||
                    (st == S_ACQUIRE) || (st == S_LOCKED) || (st == S_WCHK);
  // The comparators are judged once the bias has had its wait: in every state but reset, the bias
  // wait, standby and the wake's wait (the bias starts again there).
  logic cmp_on;
  assign cmp_on = (st != S_OFF) && (st != S_BIAS) && (st != S_STBY) && (st != S_WAKE);
  logic win_good;
  assign win_good = cnt_valid && near(cnt_value, 12'd1 << winl) && !rail_seen && !vlo && !vhi;

  // ---- clock gates ------------------------------------------------------------------------------
  // The search's and calibrations' registers (below the state machine) change only from a search's
  // start to its band's calibration and while refc's product runs: their clock is gated in every
  // other state (lock, standby, wake, the wake calibration). The state machine's own registers are
  // gated in standby once the chain is off (stby_a low) until stby falls, or a write clears lol:
  // in that state none of them changes (Radtank architecture, section Logic, "Size").
  logic en_dp, en_seq, gclk_dp, gclk_seq;
  assign en_dp  = (st == S_PREP) || (st == S_SEARCH) || (st == S_BRANCH) || (st == S_CAL) || (mi != 4'd0);
  assign en_seq = !(st == S_STBY && stby && !stby_a) || lol_clr;
  rt_cg u_cg_dp  (.clk(clk), .en(en_dp),  .gclk(gclk_dp));
  rt_cg u_cg_seq (.clk(clk), .en(en_seq), .gclk(gclk_seq));

  // ---- the state machine ------------------------------------------------------------------------------
  always_ff @(posedge gclk_seq or negedge rst_n)
    if (!rst_n) begin
      st <= S_OFF;  ph <= P_INIT;  tmr <= 9'd0;
      band <= BAND0;  trim <= 4'd0;  shift <= 5'd0;
      locked <= 1'b0;  lol <= 1'b0;  cal_fail <= 1'b0;  div_fail <= 1'b0;
      cmp_fail <= 1'b0;  bchk <= 1'b0;  both_t <= 4'd0;
      wk_use <= 4'd8;  wk_try <= 4'd8;  wpol_try <= 1'b0;  late0 <= 1'b0;
      wk_steps <= 4'd0;  wk_pend <= 1'b0;  wk_ok <= 1'b0;  wk_fail <= 1'b0;
      cnt_start <= 1'b0;  {len_w, len_v} <= len_pow2(4'd6);  load <= 1'b0;
      good <= 2'd0;  acq_n <= 4'd0;  rail_seen <= 1'b0;  rlo_t <= 9'd0;  rhi_t <= 9'd0;
      corrected <= 1'b0;  hold <= 1'b0;  nc <= 2'd0;  stby_a <= 1'b0;  ft <= 9'd0;
    end else begin
      cnt_start <= 1'b0;
      load      <= 1'b0;
      if (lol_clr) lol <= 1'b0;
      if (counting && cnt_done) nc <= cnt_valid ? 2'd0 : (nc == 2'd3) ? nc : nc + 2'd1;

      // Fast relock (Radtank architecture, section Logic): each restart of the closed loop (the
      // release into ACQUIRE, from a cold start's calibration, a wake or a wake's band check) and each
      // band correction runs the pump and filter in their fast setting for FASTLEN clk, counted in
      // ACQUIRE and LOCKED; the states below set ft at those transitions (the later assignment wins).
      // The setting ends inside a hold of the pump (cp_en low, the PFD running) of FAST_HOLD clk: the
      // pump's source follows its sink's step there (the replica amplifier moves vbp) while no charge
      // reaches vctrl, and the filter's resistance changes with no current through it.
      if (st == S_ACQUIRE || st == S_LOCKED) ft <= (ft == 9'd0) ? ft : ft - 9'd1;
      else                                   ft <= 9'd0;

      // Railed timers: they run only while the loop is closed. A cycle on the rail counts up, a
      // cycle off it counts down, so a loop that slips cycles against a rail (each slip pulls vctrl
      // off it for a few clk) is still railed after 2 us, while one that leaves the rail for good
      // forgets it in as long as it sat there (T2).
      if (st == S_ACQUIRE || st == S_LOCKED) begin
        if (vhi) rhi_t <= (rhi_t == RAIL_T) ? rhi_t : rhi_t + 9'd1;
        else     rhi_t <= (rhi_t == 9'd0)   ? rhi_t : rhi_t - 9'd1;
        if (vlo) rlo_t <= (rlo_t == RAIL_T) ? rlo_t : rlo_t + 9'd1;
        else     rlo_t <= (rlo_t == 9'd0)   ? rlo_t : rlo_t - 9'd1;
      end else begin
        rhi_t <= 9'd0;
        rlo_t <= 9'd0;
      end
      // vctrl can't lie below 0.35 V and above vdd - 0.35 V at once: both flags high for CMP_T clk
      // is a failed comparator (T3), judged after the bias wait.
      both_t <= (cmp_on && vlo && vhi) ? ((both_t == CMP_T) ? both_t : both_t + 4'd1) : 4'd0;

      case (st)
        // Cold start: reset -> bias_en -> vco_en, div_en with div_rstb high -> pre = 1 -> search.
        S_OFF: begin
          st <= S_BIAS;  tmr <= BIAS_WAIT;
        end
        S_BIAS:
          if (tmr != 9'd0) tmr <= tmr - 9'd1;
          else begin st <= S_PREP;  tmr <= 9'(wake) + PRE_WAIT;  hold <= 1'b0; end
        S_PREP:
          if (tmr != 9'd0) begin
            tmr <= tmr - 9'd1;
            if (tmr == 9'd1) begin
              // Start of a search: the host's writes take effect now (the working copies are new
              // on the search's first cycle).
              load <= 1'b1;
              if (shift_pend) shift <= shift_host;
            end
          end else begin
            st <= S_SEARCH;  ph <= P_SET;  tmr <= SETTLE;
            band <= BAND0;
            corrected <= 1'b0;  hold <= 1'b0;  cal_fail <= 1'b0;  div_fail <= 1'b0;  nc <= 2'd0;
            cmp_fail <= 1'b0;
            // the wake code: WKCODE's at this start; calibrated after the first good lock window
            wk_use <= wkcode;  wk_pend <= !wkoff;  wk_ok <= 1'b0;  wk_fail <= 1'b0;
          end

        // Band search, error-directed: count band 16 on win0, jump by round(eps/step), count on
        // win1, jump, a final count on win2 and the move its remaining error calls for (normally
        // the neighbour, when |eps| > step/2). Each count is taken at seed, seed - 1 and seed + 1
        // on the same window and accepted when they agree within +-1.
        S_SEARCH:
          case (ph)
            P_SET: begin
              trim <= (single || tri_i == 2'd0) ? seed : (tri_i == 2'd1) ? seed_dn : seed_up;
              if (tmr != 9'd0) tmr <= tmr - 9'd1;
              else if (!cnt_busy) begin
                cnt_start <= 1'b1;  {len_w, len_v} <= len_pow2(wsel);  ph <= P_WAIT;
              end
            end
            P_WAIT:
              if (cnt_done) begin
                if (!cnt_valid) begin
                  ph <= P_SET;  tmr <= SETTLE;          // no count: count again
                end else if (tri_i == 2'd0) begin
                  if (single) ph <= P_INIT;
                  else begin                                 // the next trim set here, a cycle
                    trim <= seed_dn;           // before P_SET: the same SETTLE
                    ph <= P_SET;  tmr <= SETTLE - 9'd1;
                  end
                end else if (!near(cnt_value, c0) || (tri_i == 2'd2 && !near(cnt_value, c1))) begin
                  // seed +- 1 disagree: no accepted count; this band is calibrated first (R4). The
                  // three agree when each lies within 1 of each other (a span of 1): seed - 1 and
                  // seed + 1 reading 1 below and 1 above the seed's count are not the same count.
                  st <= S_BRANCH;  ph <= P_SET;  tmr <= SETTLE;
                end else if (tri_i == 2'd1) begin
                  trim <= seed_up;  ph <= P_SET;  tmr <= SETTLE - 9'd1;
                end else
                  ph <= P_INIT;
              end
            P_INIT: begin                                  // accepted count c0
              ph   <= P_DIV;
            end
            P_DIV:                                         // the quotient on gclk_dp
              if (!(dr >= {6'd0, step} && dq != 5'd31)) begin
                band   <= band_new;
                if (k != 2'd2) begin
                  ph <= P_SET;  tmr <= SETTLE;
                end else begin
                  // what is left of eps at the chosen band sets the reference of its calibration,
                  // the accepted count scaled to the calibration window: its product starts here
                  st <= S_CAL;  ph <= P_INIT;
                end
              end
            default: ph <= P_SET;
          endcase

        // Calibration without an accepted count (second review, case 2; R4): sweep outward from the
        // seed on the calibration window, alternating sides (or toward the open side of a run that
        // is bounded on one side), and stop at the first run of codes that agree within +-1 and is
        // bounded on both sides (branch scan, above). Its shared count is the band's reference, not
        // the window; its centre is the band's trim, and centre - seed shifts every seed. The search
        // then counts this band once more, at the centre alone, for its jump.
        S_BRANCH:
          case (ph)
            P_SET: begin
              trim <= cur;
              if (tmr != 9'd0) tmr <= tmr - 9'd1;
              else if (!cnt_busy) begin
                cnt_start <= 1'b1;  {len_w, len_v} <= {1'b1, winc};  ph <= P_WAIT;
              end
            end
            P_WAIT:
              if (cnt_done) ph <= P_SCAN;                   // the code's count and step on gclk_dp
            P_SCAN: begin
              if (b_found) begin
                shift    <= 5'({1'b0, b_centre} - {1'b0, seed_trim});
                st <= S_SEARCH;  ph <= P_SET;  tmr <= SETTLE;
                // A seed strictly inside the bounded run (both its neighbours in the run) was a
                // locked code: its count c0, on the search's own window, is the band's count, and the
                // jump is taken from it; otherwise the band is counted once more at the centre.
                if ({1'b0, seed} > {1'b0, rs} && {1'b0, seed} < {1'b0, rs} + rlen - 5'd1)
                  ph <= P_INIT;
              end else if (b_end)                           // no bounded run yet
                ph <= P_NEXT;
              // otherwise the scan steps on (its runs and stretches on gclk_dp)
            end
            P_NEXT:
              if (hi == 4'd15 && lo == 4'd0) begin
                cal_fail <= 1'b1;  st <= S_FAIL;  hold <= 1'b0;   // all 16 codes and no run
              end else begin
                // alternate sides, unless a run open on one side calls for that side
                if (hi == 4'd15 || (lo != 4'd0 && (need_dn || (!need_up && !side)))) begin
                  trim <= lo - 4'd1;
                end else begin
                  trim <= hi + 4'd1;
                end
                ph <= P_SET;  tmr <= SETTLE - 9'd1;   // the trim set here
              end
            default: ph <= P_SET;
          endcase

        // Calibration at the chosen band: sweep trim over seed +- 4 (seed +- 2 after the branch) on the
        // calibration window; a code counts right within +-1 of the band's accepted count scaled to
        // that window; widen while the longest run reaches an end of the sweep, all 16 codes before
        // failing; take the centre of the longest run; none: cal_fail, locked stays low. When the
        // search ends at the band the branch calibrated, the branch's centre (the shifted seed) is
        // that band's calibration: the same codes on the same window at the same preset vctrl.
        S_CAL:
          case (ph)
            P_INIT:
              if (branched && band == br_band) begin
                trim <= seed;  st <= S_RELEASE;  tmr <= DRST;
              end else
                ph   <= P_NEXT;
            P_NEXT:
              if (cur > hi || (cur == 4'd15 && dn[15])) begin
                ph <= P_SCAN;
              end else if (dn[cur]) begin
                if (cur == 4'd15) ph <= P_SCAN;            // else the next code (cur on gclk_dp)
              end else begin
                trim <= cur;  ph <= P_SET;  tmr <= SETTLE - 9'd1;   // the trim is set a cycle
                                                                      // before P_SET: SETTLE as the search's
              end
            P_SET:
              if (tmr != 9'd0) tmr <= tmr - 9'd1;
              else if (!cnt_busy) begin
                cnt_start <= 1'b1;  {len_w, len_v} <= {1'b1, winc};  ph <= P_WAIT;
              end
            P_WAIT:
              if (cnt_done) begin
                // the scan once every code of lo..hi is counted (a widened sweep counts one code)
                if (cur == 4'd15 || ((dn | (16'd1 << cur)) & cal_mask) == cal_mask) begin
                  ph <= P_SCAN;
                end else begin ph <= P_NEXT; end
              end
            P_SCAN:
              if (si <= {1'b0, hi}) ;                      // codes lo..hi: the scan on gclk_dp
              else if (bl == 5'd0) begin
                if (lo != 4'd0 || hi != 4'd15) begin
                  ph <= P_NEXT;   // all 16 before failing
                end else begin
                  cal_fail <= 1'b1;  st <= S_FAIL;  hold <= 1'b0;
                end
              end else if (bs == lo && lo != 4'd0) begin
                ph <= P_NEXT;          // widen below
              end else if (bs + 4'(bl - 5'd1) == hi && hi != 4'd15) begin
                ph <= P_NEXT;          // widen above
              end else begin
                trim <= bs + 4'((bl - 5'd1) >> 1);                          // centre of the run
                st <= S_RELEASE;  tmr <= DRST;
              end
            default: ph <= P_INIT;
          endcase

        // div_rstb low and pre = 0, then the release: div_rstb rises on an edge of clk; the analog
        // top's release (wrel) samples it on the next ref edge, retimes it on the ILFD output and
        // opens the PFD after that sampling edge, so the first fb edge answers the ref edge after it.
        // pfd_rstb and cp_en rise before, on the falling edge of clk (DR-B4, DR-L5).
        S_RELEASE:
          if (tmr != 9'd0) tmr <= tmr - 9'd1;
          else begin
            st <= S_ACQUIRE;  ph <= P_SET;  good <= 2'd0;  acq_n <= 4'd0;  ft <= ft_load;
          end

        // Lock: |count - W| <= 1 and vlo = vhi = 0 for 4 successive lock windows. Railed for 2 us:
        // one band step toward the rail (the trim kept), then a full search if that fails. The band
        // step starts a new lock window (as LOCKED's rail path does): the rail branch takes the cycle
        // of a window's done, if the two meet, and without it no window opens again (T30); a window
        // still running then ends, unread, before the new one opens.
        S_ACQUIRE:
          if (railed) begin
            if (!corrected && toward_ok) begin
              band <= band_rail;  corrected <= 1'b1;  ft <= ft_load;  ph <= P_SET;
              good <= 2'd0;  acq_n <= 4'd0;  rlo_t <= 9'd0;  rhi_t <= 9'd0;
            end else begin
              st <= S_PREP;  tmr <= PRE_WAIT;  hold <= 1'b0;              // full search
            end
          end else
            case (ph)
              P_SET:
                if (!cnt_busy) begin
                  cnt_start <= 1'b1;  {len_w, len_v} <= len_pow2(winl);  ph <= P_WAIT;
                  rail_seen <= vlo || vhi;
                end
              P_WAIT: begin
                if (vlo || vhi) rail_seen <= 1'b1;
                if (cnt_done) begin
                  // the next lock window opens at once (no trim or band moves between them)
                  ph <= P_WAIT;  cnt_start <= 1'b1;  {len_w, len_v} <= len_pow2(winl);  rail_seen <= vlo || vhi;
                  if (win_good && wk_pend) begin
                    cnt_start <= 1'b0;
                    // the loop's first good lock window of a cold start: it is locked, so vctrl held
                    // (cp_en = 0) keeps the oscillator at N fref and the trials' phase still (T5)
                    st <= S_WKCAL;  ph <= P_SET;  tmr <= WK_HOLD;  wk_pend <= 1'b0;
                    wk_try <= wk_start;  wpol_try <= 1'b0;  wk_steps <= 4'd0;
                  end else if (win_good) begin
                    if (good == 2'd3) begin
                      st <= S_LOCKED;  locked <= 1'b1;  hold <= 1'b1;
                    end else good <= good + 2'd1;
                  end else begin
                    good <= 2'd0;
                    if (acq_n == 4'(ACQ_MAX - 5'd1)) begin
                      st <= S_PREP;  tmr <= PRE_WAIT;  hold <= 1'b0;  cnt_start <= 1'b0;  // full search
                    end else acq_n <= acq_n + 4'd1;
                  end
                end
              end
              default: ph <= P_SET;
            endcase

        // Loss of lock: railed for 2 us, or |count - W| >= 2 (or no count) in a lock window.
        S_LOCKED:
          if (railed) begin
            locked <= 1'b0;  lol <= 1'b1;  st <= S_ACQUIRE;  ph <= P_SET;
            good <= 2'd0;  acq_n <= 4'd0;  rlo_t <= 9'd0;  rhi_t <= 9'd0;
            if (toward_ok) begin band <= band_rail;  corrected <= 1'b1;  ft <= ft_load; end
            else corrected <= 1'b1;
          end else
            case (ph)
              P_SET:
                if (!cnt_busy) begin
                  cnt_start <= 1'b1;  {len_w, len_v} <= len_pow2(winl);  ph <= P_WAIT;
                end
              P_WAIT:
                if (cnt_done) begin
                  ph <= P_SET;
                  if (!cnt_valid || !near(cnt_value, 12'd1 << winl)) begin
                    locked <= 1'b0;  lol <= 1'b1;  corrected <= 1'b0;
                    st <= S_ACQUIRE;  good <= 2'd0;  acq_n <= 4'd0;
                  end
                end
              default: ph <= P_SET;
            endcase

        // Standby: cp_en = 0 and pfd_rstb = 0 first (vctrl held), then the chain and the bias off.
        // A hold only if locked since the last search; otherwise the wake is a cold start. The wake
        // counts its windows without a count from none: a count carried over standby (three after a
        // div_fail) would keep the next three from raising div_fail again (T32).
        S_STBY: begin
          stby_a <= 1'b0;
          if (!stby && !stby_a) begin
            nc <= 2'd0;
            if (hold) begin st <= S_WAKE;  tmr <= 9'(wake); end
            else begin st <= S_BIAS;  tmr <= BIAS_WAIT; end
          end
        end

        // Wake: bias, vco_en, div_en with div_rstb low; wait the start-up count; then the release,
        // unless the filter drooped to a rail in standby (vlo or vhi at the end of the wait): then a
        // band check first (T6), never a release into a railed filter.
        S_WAKE:
          if (tmr != 9'd0) tmr <= tmr - 9'd1;
          else if (vlo || vhi) begin
            st <= S_WCHK;  ph <= P_SET;  tmr <= PRE_WAIT;  bchk <= 1'b1;
          end else begin
            st <= S_ACQUIRE;  ph <= P_SET;  good <= 2'd0;  acq_n <= 4'd0;  corrected <= 1'b0;
            bchk <= 1'b0;  ft <= ft_load;
          end

        // Band check at a railed wake: pre presets vctrl to vdd/2 (PRE_WAIT, as at a search), the
        // chain runs, and one lock window counts the held band at the held trim. Within +-1 of the
        // window: the release, as at a cold start, and the lock windows. Counting wrong: the held
        // state is not to be trusted, and the wake becomes a cold start's search.
        S_WCHK:
          case (ph)
            P_SET:
              if (tmr != 9'd0) tmr <= tmr - 9'd1;
              else if (!cnt_busy) begin
                cnt_start <= 1'b1;  {len_w, len_v} <= len_pow2(winl);  ph <= P_WAIT;
              end
            P_WAIT:
              if (cnt_done) begin
                if (cnt_valid && near(cnt_value, 12'd1 << winl)) begin
                  st <= S_RELEASE;  tmr <= DRST;  corrected <= 1'b0;
                end else begin
                  st <= S_PREP;  tmr <= PRE_WAIT;  hold <= 1'b0;
                end
              end
            default: ph <= P_SET;
          endcase

        // Wake calibration (T5): from WKCODE's code, two trial releases a code, wpol = 0 then 1;
        // each holds div_rstb low for DRST clk (the release's PFD gate closes), releases, and reads
        // wlate WL_WAIT clk later. Both late: the code one down (each code is half an ILFD period
        // later); both early: one up; one of each: that code. A code that would leave 0..15, or a
        // 16th step: wk_fail, and WKCODE's code is kept. Then the release at the chosen code with
        // wpol = 0, the pump on, and the lock windows from the start. The pump is off throughout,
        // the PFD on (its first comparison is what wlate reports).
        S_WKCAL:
          case (ph)
            P_SET:
              if (tmr != 9'd0) tmr <= tmr - 9'd1;
              else begin ph <= P_WAIT;  tmr <= WL_WAIT; end
            P_WAIT:
              if (tmr != 9'd0) tmr <= tmr - 9'd1;
              else if (!wpol_try) begin
                late0 <= wlate;  wpol_try <= 1'b1;  ph <= P_SET;  tmr <= WK_HOLD;
              end else if (late0 != wlate) begin
                wk_use <= wk_try;  wk_ok <= 1'b1;  st <= S_RELEASE;  tmr <= DRST;
              end else if ((late0 ? (wk_try == 4'd0) : (wk_try == 4'd15)) || wk_steps == 4'd15) begin
                wk_fail <= 1'b1;  st <= S_RELEASE;  tmr <= DRST;     // wk_use keeps wk_start
              end else begin
                wk_try <= late0 ? wk_try - 4'd1 : wk_try + 4'd1;  wk_steps <= wk_steps + 4'd1;
                wpol_try <= 1'b0;  ph <= P_SET;  tmr <= WK_HOLD;
              end
            default: begin ph <= P_SET;  tmr <= WK_HOLD; end
          endcase

        S_FAIL: ;                                          // held until restart, standby or reset

        default: st <= S_OFF;
      endcase

      // Overrides, latest wins: restart, then three no-counts in a row, then standby.
      if (restart && st != S_STBY) begin
        st <= S_PREP;  tmr <= 9'(wake) + PRE_WAIT;  locked <= 1'b0;  hold <= 1'b0;
      end
      if (counting && cnt_done && !cnt_valid && nc == 2'd2) begin
        st <= S_FAIL;  div_fail <= 1'b1;  locked <= 1'b0;  hold <= 1'b0;
      end
      if (both_t == CMP_T && st != S_FAIL) begin
        st <= S_FAIL;  cmp_fail <= 1'b1;  locked <= 1'b0;  hold <= 1'b0;
      end
      if (stby && st != S_STBY) begin
        st <= S_STBY;  stby_a <= 1'b1;  locked <= 1'b0;
      end
    end

  // ---- the search's and calibrations' registers, on gclk_dp ------------------------------------------
  // Their part of the state machine above: the same states, the same conditions (the comments on
  // each state stand above).
  always_ff @(posedge gclk_dp or negedge rst_n)
    if (!rst_n) begin
      k <= 2'd0;  tri_i <= 2'd0;  single <= 1'b0;  branched <= 1'b0;  br_band <= 5'd0;  cd <= 14'd0;
      dq <= 5'd0;  dneg <= 1'b0;
      lo <= 4'd0;  hi <= 4'd0;  cur <= 4'd0;  dn <= 16'd0;  okm <= 16'd0;  mi <= 4'd0;
      si <= 5'd0;  run_s <= 4'd0;  bl <= 5'd0;  run_n <= 5'd0;
      bd <= 45'd0;  em <= 16'd0;  sr <= 7'sd0;
      rmin <= 7'sd0;  rd <= 1'b0;  lc <= 7'sd0;  rv <= 1'b0;
      need_up <= 1'b0;  need_dn <= 1'b0;
    end else begin
      if (mi != 4'd0) begin                              // refc's product, one bit of winc a cycle
        em[13:0] <= 14'(($signed({macc[13], macc}) + (winc[3'(4'd8 - mi)] ? 15'(erem) : 15'sd0)
                     + ((mi == 4'd1) ? 15'sd128 : 15'sd0)) >>> 1);
        mi   <= mi - 4'd1;
      end

      case (st)
        S_PREP:
          if (tmr == 9'd0) begin                         // the search's start
            k <= 2'd0;  tri_i <= 2'd0;  single <= 1'b0;  branched <= 1'b0;
          end

        S_SEARCH:
          case (ph)
            P_WAIT:
              if (cnt_done) begin
                if (!cnt_valid)
                  tri_i <= 2'd0;                         // no count: count again
                else if (tri_i == 2'd0) begin
                  cd[11:0] <= cnt_value;                 // c0
                  if (!single) tri_i <= 2'd1;
                end else if (!near(cnt_value, c0) || (tri_i == 2'd2 && !near(cnt_value, c1))) begin
                  br_band <= band;                       // the branch
                  cur <= seed;  lo <= seed;  hi <= seed;  dn <= 16'd0;
                end else if (tri_i == 2'd1) begin
                  cd[13:12] <= 2'(cnt_value - c0);  tri_i <= 2'd2;   // c1d
                end
              end
            P_INIT: begin                                // accepted count c0
              cd   <= (dr_full > {10'd0, DR_MAX}) ? DR_MAX : dr_full[13:0];   // dr
              dneg <= e_c0[12];
              dq   <= 5'd0;
            end
            P_DIV:
              if (dr >= {6'd0, step} && dq != 5'd31) begin
                cd <= dr - {6'd0, step};                 // dr
                dq <= dq + 5'd1;
              end else begin
                tri_i  <= 2'd0;
                single <= 1'b0;
                if (k != 2'd2) k <= k + 2'd1;
                else begin em[13:0] <= 14'd0;  mi <= 4'd8; end   // refc's product (macc) starts here
              end
            default: ;
          endcase

        S_BRANCH:
          case (ph)
            P_WAIT:
              if (cnt_done) begin
                // the first code sets both ends; a code above hi (below lo) gives the step to it
                // from hi (from it to lo)
                if (lo == hi) begin
                  em <= {c_sat, c_sat};                  // e_hi, e_lo
                end else if (cur == hi) begin
                  bd[3*cur +: 3] <= step3(c_sat, e_hi);  em[15:8] <= c_sat;   // e_hi
                end else begin
                  bd[3*(cur + 4'd1) +: 3] <= step3(e_lo, c_sat);  em[7:0] <= c_sat;   // e_lo
                end
                dn[cur] <= cnt_valid;
                si <= {1'b0, lo};  sr <= 7'sd0;  rv <= 1'b0;
                need_up <= 1'b0;  need_dn <= 1'b0;
                run_n <= 5'd0;                           // tl
              end
            P_SCAN: begin
              if (b_found) begin
                branched <= 1'b1;  single <= 1'b1;  tri_i <= 2'd0;
              end else if (b_end) begin                   // no bounded run yet
                if (rlen >= 5'd2 && b_lbound) need_up <= 1'b1;
              end else if (s_ext) begin
                rmin <= smin;  rd <= (smax != smin);  si <= si + 5'd1;   // the run grows with si
                sr <= sr + 7'($signed(nstep));
              end else begin
                // A new run: the codes of the last stretch of equal counts join it when they lie
                // within 1 of this code (a pulled code at the run's edge must not split the run).
                // Its left neighbour's flag and whether it was scanned follow from rs.
                if (sv && tl != 5'd0 && ((sx(sc) == sx(tv) + 8'sd1) || (sx(sc) + 8'sd1 == sx(tv)))) begin
                  run_s <= ts;  rmin <= smin_t;  rd <= 1'b1;  rv <= 1'b1;  lc <= tb;
                end else begin
                  run_s <= si[3:0];  rmin <= sc;  rd <= 1'b0;  rv <= sv;  lc <= pc;
                end
                if (rlen >= 5'd2 && !b_lbound && s_rmiss) need_dn <= 1'b1;
                si <= si + 5'd1;
                sr <= sr + 7'($signed(nstep));
              end
              // the stretch of equal counts that ends at si (its count and the one before it
              // follow from tl)
              if (si <= {1'b0, hi}) begin
                if (sv && pv && sc == pc && si != {1'b0, lo}) run_n <= tl + 5'd1;   // tl
                else run_n <= sv ? 5'd1 : 5'd0;
              end
            end
            P_NEXT:
              if (!(hi == 4'd15 && lo == 4'd0)) begin
                // alternate sides, unless a run open on one side calls for that side
                if (hi == 4'd15 || (lo != 4'd0 && (need_dn || (!need_up && !side)))) begin
                  cur <= lo - 4'd1;  lo <= lo - 4'd1;
                end else begin
                  cur <= hi + 4'd1;  hi <= hi + 4'd1;
                end
              end
            default: ;
          endcase

        S_CAL:
          case (ph)
            P_INIT:
              if (!(branched && band == br_band)) begin
                lo   <= (seed < (branched ? 4'd2 : 4'd4)) ? 4'd0 : seed - (branched ? 4'd2 : 4'd4);
                hi   <= (seed > (branched ? 4'd13 : 4'd11)) ? 4'd15 : seed + (branched ? 4'd2 : 4'd4);
                cur  <= (seed < (branched ? 4'd2 : 4'd4)) ? 4'd0 : seed - (branched ? 4'd2 : 4'd4);
                dn   <= 16'd0;  okm <= 16'd0;
              end
            P_NEXT:
              if (cur > hi || (cur == 4'd15 && dn[15])) begin
                si <= {1'b0, lo};  run_n <= 5'd0;  bl <= 5'd0;  run_s <= 4'd0;   // cl, bs
              end else if (dn[cur]) begin
                if (cur == 4'd15) begin si <= {1'b0, lo};  run_n <= 5'd0;  bl <= 5'd0; end
                else cur <= cur + 4'd1;
              end
            P_WAIT:
              if (cnt_done) begin
                dn[cur]  <= 1'b1;
                okm[cur] <= cnt_valid && near(cnt_value, {3'd0, refc});
                // the scan once every code of lo..hi is counted (a widened sweep counts one code)
                if (cur == 4'd15 || ((dn | (16'd1 << cur)) & cal_mask) == cal_mask) begin
                  si <= {1'b0, lo};  run_n <= 5'd0;  bl <= 5'd0;
                end else cur <= cur + 4'd1;
              end
            P_SCAN:
              if (si <= {1'b0, hi}) begin                // codes lo..hi
                if (dn[si[3:0]] && okm[si[3:0]]) begin
                  run_n <= cl + 5'd1;                    // cl
                  if (cl + 5'd1 > bl) begin
                    bl <= cl + 5'd1;
                    run_s <= (cl == 5'd0) ? si[3:0] : crs;  // bs
                  end
                end else
                  run_n <= 5'd0;                         // cl
                si <= si + 5'd1;
              end else if (bl == 5'd0) begin
                if (lo != 4'd0 || hi != 4'd15) begin
                  lo <= 4'd0;  hi <= 4'd15;  cur <= 4'd0;   // all 16 before failing
                end
              end else if (bs == lo && lo != 4'd0) begin
                lo <= lo - 4'd1;  cur <= lo - 4'd1;        // widen below
              end else if (bs + 4'(bl - 5'd1) == hi && hi != 4'd15) begin
                hi <= hi + 4'd1;  cur <= hi + 4'd1;        // widen above
              end
            default: ;
          endcase

        default: ;
      endcase
    end

  // ---- outputs to the analog top, decoded from the state and registered (no glitch reaches it) ----
  logic d_bias, d_vco, d_div, d_drst, d_pre, d_cp, d_pfd;
  always_comb begin
    {d_bias, d_vco, d_div, d_drst, d_pre, d_cp, d_pfd} = 7'b0;
    case (st)
      S_BIAS:                                  d_bias = 1'b1;
      S_PREP, S_SEARCH, S_BRANCH, S_CAL, S_FAIL, S_WCHK:
                                               {d_bias, d_vco, d_div, d_drst, d_pre} = 5'b11111;
      S_RELEASE, S_WAKE:                       {d_bias, d_vco, d_div} = 3'b111;
      S_ACQUIRE, S_LOCKED:                     {d_bias, d_vco, d_div, d_drst, d_cp, d_pfd} = 6'b111111;
      S_WKCAL: begin                           // the pump off, the PFD on, the chain held or released
        {d_bias, d_vco, d_div, d_pfd} = 4'b1111;
        d_drst = (ph == P_WAIT);
      end
      S_STBY:
        if (stby_a) {d_bias, d_vco, d_div, d_drst, d_pre} = {bias_en, vco_en, div_en, div_rstb, pre};
      default: ;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {bias_en, vco_en, div_en, div_rstb, pre} <= 5'b0;
    else        {bias_en, vco_en, div_en, div_rstb, pre} <= {d_bias, d_vco, d_div, d_drst, d_pre};

  // The wake code and polarity change only inside a hold of the chain (div_rstb low before and
  // after the edge), never while it runs: the trial's code in the calibration, the wake code in
  // every other state, with wpol = 0.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {wk, wpol} <= {4'd8, 1'b0};
    else if (!div_rstb && !d_drst)
      {wk, wpol} <= (st == S_WKCAL) ? {wk_try, wpol_try} : {wk_use, 1'b0};

  // pfd_rstb and cp_en change on the falling edge of clk, half a clk (one ref period) before the
  // rising edge that moves div_rstb: at the release they are up before wrel's sampling edge, after
  // which wrel opens the PFD, so the PFD pairs the next ref edge with the first fb edge (DR-B4,
  // DR-L5); at standby they fall before the chain stops.
  // fast rises before cp_en at a restart, while the pump is still off (the release's hold of the chain,
  // or the wake wait's last FAST_HOLD clk), so that the pump's source has followed its sink's step
  // before any charge reaches vctrl; it falls FASTLEN clk after cp_en's rise, on the same edge as
  // cp_en, which stays low for FAST_HOLD clk (the switch's hold) before it rises again. A band
  // correction raises it with the pump running (the loop is railed and its band has just moved).
  logic f_on, f_hold, f_pre;
  assign f_on   = ft > {5'd0, FAST_HOLD};
  assign f_hold = (ft != 9'd0) && !f_on;
  assign f_pre  = (flen != 8'd0) && ((st == S_RELEASE) || (st == S_WAKE && tmr <= {5'd0, FAST_HOLD}));
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) {cp_en, pfd_rstb, fast} <= 3'b0;
    else        {cp_en, pfd_rstb, fast} <= {d_cp && !f_hold, d_pfd, (d_cp && f_on) || f_pre};
endmodule
