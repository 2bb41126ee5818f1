// =====================================================================================================
// rt_fbcount.sv: window counter of fb2, qualified crossing
// =====================================================================================================
module rt_fbcount (
  input  logic        clk,
  input  logic        rst_n,       // clk domain, synchronised
  input  logic        fb2,
  input  logic        start,       // one clk: open a window (ignored while busy)
  input  logic [11:0] len,         // window, clk cycles (16..2048)
  output logic        busy,
  output logic        done,        // one clk: count and valid are new
  output logic [11:0] count,
  output logic        valid
);
  // 2 fb2 edges for the gate to pass g1, g2, 2 clk for the acknowledge: 15 clk covers the slowest
  // fb2 that the search visits (7.1 GHz / 64 = 111 MHz against clk at up to 123.4 MHz) twice over.
  localparam logic [3:0] CLOSE_WAIT = 4'd15;

  // ---- fb2 domain: gate synchroniser and counter -------------------------------------------------
  logic        rstf_n;             // reset of the fb2 domain, released on fb2
  logic        gate;               // clk domain
  logic        g1, g2, g3;
  logic [11:0] cnt;

  rt_rstsync u_rstf (.clk(fb2), .arst_n(rst_n), .rst_n(rstf_n));

  always_ff @(posedge fb2 or negedge rstf_n)
    if (!rstf_n) begin
      g1  <= 1'b0;
      g2  <= 1'b0;
      g3  <= 1'b0;
      cnt <= 12'd0;
    end else begin
      g1 <= gate;
      g2 <= g1;
      g3 <= g2;
      if (g2 && !g3)
        cnt <= 12'd1;                                    // first edge of the window
      else if (g2 && cnt != 12'hfff)
        cnt <= cnt + 12'd1;                              // saturates: an overrun is still no match
    end

  // ---- clk domain: window, acknowledge, read -----------------------------------------------------
  logic ack;
  // The acknowledge is g2: the counter's last step is on the fb2 edge where g2 falls, so once the
  // synchronised g2 reads low the count has stopped (one fb2 period sooner than g3 would give).
  rt_sync u_ack (.clk(clk), .rst_n(rst_n), .d(g2), .q(ack));

  typedef enum logic [1:0] {C_IDLE, C_DRAIN, C_OPEN, C_CLOSE} cstate_t;
  cstate_t     cs;
  // One down-counter for the three waits, which never overlap: the drain's (up to CLOSE_WAIT), the
  // window's (len - 1 <= 2047, loaded as the gate opens; len holds still from the start to the done)
  // and the close's (CLOSE_WAIT).
  logic [10:0] n;
  logic        seen, stale;

  assign busy = (cs != C_IDLE);

  // The window's registers change only while a window runs, at its start and on the cycle after
  // its done: idle (standby, the wake's wait, the calibrations' scans) their clock is gated.
  logic gclk;
  rt_cg u_cg (.clk(clk), .en(start || done || busy), .gclk(gclk));

  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) begin
      cs    <= C_IDLE;
      gate  <= 1'b0;
      n     <= 11'd0;
      seen  <= 1'b0;
      stale <= 1'b0;
      done  <= 1'b0;
      count <= 12'd0;
      valid <= 1'b0;
    end else begin
      done <= 1'b0;
      case (cs)
        C_IDLE:
          if (start) begin
            if (ack) begin                               // a cut window's acknowledge: let it fall
              n  <= 11'(CLOSE_WAIT);
              cs <= C_DRAIN;
            end else begin
              n     <= 11'(len - 12'd1);
              gate  <= 1'b1;
              stale <= 1'b0;
              seen  <= 1'b0;
              cs    <= C_OPEN;
            end
          end
        C_DRAIN:
          if (!ack || n == 11'd0) begin
            n     <= 11'(len - 12'd1);
            gate  <= 1'b1;
            stale <= ack;
            seen  <= 1'b0;
            cs    <= C_OPEN;
          end else
            n <= n - 11'd1;
        C_OPEN: begin
          if (ack) seen <= 1'b1;
          if (n == 11'd0) begin
            gate <= 1'b0;
            n    <= 11'(CLOSE_WAIT);
            cs   <= C_CLOSE;
          end else
            n <= n - 11'd1;
        end
        C_CLOSE: begin
          if (ack) seen <= 1'b1;
          if (seen && !ack) begin
            count <= cnt;                                // settled: the counter stopped before ack fell
            valid <= !stale && (cnt >= {1'b0, len[11:1]});
            done  <= 1'b1;
            cs    <= C_IDLE;
          end else if (n == 11'd0) begin
            count <= 12'd0;
            valid <= 1'b0;
            done  <= 1'b1;
            cs    <= C_IDLE;
          end else
            n <= n - 11'd1;
        end
        default: cs <= C_IDLE;
      endcase
    end
endmodule
