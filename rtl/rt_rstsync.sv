// =====================================================================================================
// rt_rstsync.sv: reset synchroniser, asynchronous assert
// =====================================================================================================
module rt_rstsync (
  input  logic clk,
  input  logic arst_n,
  output logic rst_n
);
  logic s1;

  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n) begin
      s1    <= 1'b0;
      rst_n <= 1'b0;
    end else begin
      s1    <= 1'b1;
      rst_n <= s1;
    end
endmodule
