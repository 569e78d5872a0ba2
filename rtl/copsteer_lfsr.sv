// ============================================================================
// copsteer_lfsr.sv
// 16-bit maximal-length LFSR for the DEM tree
// ============================================================================

module copsteer_lfsr #(
  parameter logic [15:0] SEED = 16'hACE1
) (
  input  logic        clk,
  input  logic        rst_n,
  output logic [15:0] state
);

  // Fibonacci form of x^16 + x^14 + x^13 + x^11 + 1, period 65535
  logic feedback;

  assign feedback = state[15] ^ state[13] ^ state[12] ^ state[10];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      state <= SEED;
    else
      state <= {state[14:0], feedback};
  end

endmodule
