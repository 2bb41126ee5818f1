// =====================================================================================================
// rt_sync.sv: two-flop level synchroniser
// =====================================================================================================
module rt_sync (
  input  logic clk,
  input  logic rst_n,   // asynchronous, active low; q reads 0 in reset
  input  logic d,
  output logic q
);
  logic s1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      s1 <= 1'b0;
      q  <= 1'b0;
    end else begin
      s1 <= d;
      q  <= s1;
    end
endmodule
