// ============================================================================
// copsteer_lfsr.sv
// 37-bit maximal-length LFSR for the DEM tree
// ============================================================================

module copsteer_lfsr #(
  parameter logic [36:0] SEED = 37'h0_5EED_ACE1
) (
  input  logic        clk,
  input  logic        rst_n,
  output logic [36:0] state
);

  // Fibonacci form of x^37 + x^5 + x^4 + x^3 + x^2 + x + 1, period 2^37 - 1.
  // Every clock advances it 36 shifts in one XOR network, so state[35:0]
  // holds only bits that the last state did not. 36 is prime to 2^37 - 1,
  // so the clocked sequence keeps the full period.
  localparam int STEPS = 36;

  function automatic logic [36:0] advance(input logic [36:0] value);
    for (int step = 0; step < STEPS; step++)
      value = {value[35:0], value[36] ^ value[4] ^ value[3] ^ value[2] ^ value[1] ^ value[0]};
    return value;
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      state <= SEED;
    else
      state <= advance(state);
  end

endmodule
