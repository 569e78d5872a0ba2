// ============================================================================
// copsteer_logic.sv
// Input register, decoder, PRDEM tree and LFSR
// ============================================================================

module copsteer_logic (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        dem_en,
  input  logic [7:0]  code,
  output logic [14:0] u,
  output logic [3:0]  b
);

  // Input register
  logic [7:0] code_q;
  logic       dem_en_q;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code_q   <= '0;
      dem_en_q <= 1'b0;
    end else begin
      code_q   <= code;
      dem_en_q <= dem_en;
    end
  end

  // Decoder
  logic [3:0]  msb;
  logic [14:0] thermometer;

  assign msb = code_q[7:4];

  always_comb
    for (int j = 0; j < 15; j++)
      thermometer[j] = (msb > j);

  // Random bits, LFSR state[35:0]
  logic [36:0] lfsr_state;

  copsteer_lfsr lfsr (
    .clk   (clk),
    .rst_n (rst_n),
    .state (lfsr_state)
  );

  // Switching tree
  logic [14:0] shuffled;

  copsteer_prdem prdem (
    .n     (msb),
    .rnd   (lfsr_state[35:0]),
    .cells (shuffled)
  );

  // Output register
  // A code sampled at rising edge k leaves here on edge k + 1, and dem_en
  // takes the same two stages.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      u <= '0;
      b <= '0;
    end else begin
      u <= dem_en_q ? shuffled : thermometer;
      b <= code_q[3:0];
    end
  end

endmodule
