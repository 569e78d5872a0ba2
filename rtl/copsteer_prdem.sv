// ============================================================================
// copsteer_prdem.sv
// Partial-randomization switching tree over 15 unary cells
// ============================================================================

// Random bits
//   rnd[0] rnd[1]  top node, single cell and direction
//   rnd[2] rnd[3]  lower capacity-7 node (cells 0 to 6)
//   rnd[4] rnd[5]  upper capacity-7 node (cells 8 to 14)
// A direction bit of 1 gives the larger part to the upper half.
//
// Leaf map (in order, each node's single cell between its halves)
//   cells[6:0]    lower half of the top node
//   cells[7]      single cell of the top node
//   cells[14:8]   upper half of the top node
//   cells[8h+3]   single cell of capacity-7 node h
//   cells[4q+1]   single cell of capacity-3 node q
//   cells[4q]     lower leaf of capacity-3 node q
//   cells[4q+2]   upper leaf of capacity-3 node q

module copsteer_prdem (
  input  logic [3:0]  n,
  input  logic [5:0]  rnd,
  output logic [14:0] cells
);

  // Node split, returns {single, lower value, upper value}
  function automatic logic [8:0] split(
    input logic [3:0] value,
    input logic [2:0] half_capacity,
    input logic       randomized,
    input logic       pick_single,
    input logic       pick_upper
  );
    logic       single;
    logic [3:0] rest;
    logic [3:0] larger;
    logic [3:0] smaller;

    // A full node must light its single cell, or one half would overflow.
    if (value == 4'd0)
      single = 1'b0;
    else if (value == {half_capacity, 1'b1})
      single = 1'b1;
    else if (randomized)
      single = pick_single;
    else
      single = value[0];

    rest    = value - {3'd0, single};
    larger  = (rest + 4'd1) >> 1;
    smaller = rest >> 1;

    if (randomized && pick_upper)
      split = {single, smaller, larger};
    else
      split = {single, larger, smaller};
  endfunction

  // Top node, capacity 15, randomized
  logic            top_single;
  logic [1:0][3:0] half_value;

  assign {top_single, half_value[0], half_value[1]} =
    split(n, 3'd7, 1'b1, rnd[0], rnd[1]);

  // Capacity-7 nodes, randomized
  logic [1:0]      half_single;
  logic [3:0][3:0] quarter_value;

  for (genvar h = 0; h < 2; h++) begin : g_half
    assign {half_single[h], quarter_value[2*h], quarter_value[2*h+1]} =
      split(half_value[h], 3'd3, 1'b1, rnd[2+2*h], rnd[3+2*h]);
  end

  // Capacity-3 nodes, fixed split
  logic [3:0]      quarter_single;
  logic [7:0][3:0] leaf_value;

  for (genvar q = 0; q < 4; q++) begin : g_quarter
    assign {quarter_single[q], leaf_value[2*q], leaf_value[2*q+1]} =
      split(quarter_value[q], 3'd1, 1'b0, 1'b0, 1'b0);
  end

  // Leaf map
  assign cells[7] = top_single;

  for (genvar h = 0; h < 2; h++) begin : g_half_cell
    assign cells[8*h+3] = half_single[h];
  end

  for (genvar q = 0; q < 4; q++) begin : g_quarter_cell
    assign cells[4*q]   = leaf_value[2*q][0];
    assign cells[4*q+1] = quarter_single[q];
    assign cells[4*q+2] = leaf_value[2*q+1][0];
  end

endmodule
