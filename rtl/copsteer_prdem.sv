// ============================================================================
// copsteer_prdem.sv
// Partial-randomization switching tree over 15 unary cells
// ============================================================================

// Random bits
//   rnd[4:0]          top node, threshold word
//   rnd[5]            top node, direction
//   rnd[9:6]          lower capacity-7 node (cells 0 to 6), threshold word
//   rnd[10]           lower capacity-7 node, direction
//   rnd[14:11]        upper capacity-7 node (cells 8 to 14), threshold word
//   rnd[15]           upper capacity-7 node, direction
//   rnd[19+5q:16+5q]  capacity-3 node q (cells 4q to 4q+2), threshold word
//   rnd[20+5q]        capacity-3 node q, direction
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
  input  logic [35:0] rnd,
  output logic [14:0] cells
);

  // --------------------------------------------------------------------------
  // Thresholds
  // --------------------------------------------------------------------------
  // A randomized node of capacity 2k + 1 that receives v ones lights its
  // single cell when its word is below round(2^m v / (2k + 1)), a chance that
  // is off by at most 0.47/32 at the top (m = 5), 0.43/16 at capacity 7 and
  // 0.33/16 at capacity 3 (m = 4). Every table holds T(2k + 1 - v) = 2^m - T(v),
  // so the chances of v and 2k + 1 - v add to one exactly. The split lights a
  // full node's single cell itself, so no table holds an entry for 2k + 1.

  function automatic logic [4:0] top_threshold(input logic [3:0] value);
    case (value)
      4'd1:    top_threshold = 5'd2;
      4'd2:    top_threshold = 5'd4;
      4'd3:    top_threshold = 5'd6;
      4'd4:    top_threshold = 5'd9;
      4'd5:    top_threshold = 5'd11;
      4'd6:    top_threshold = 5'd13;
      4'd7:    top_threshold = 5'd15;
      4'd8:    top_threshold = 5'd17;
      4'd9:    top_threshold = 5'd19;
      4'd10:   top_threshold = 5'd21;
      4'd11:   top_threshold = 5'd23;
      4'd12:   top_threshold = 5'd26;
      4'd13:   top_threshold = 5'd28;
      4'd14:   top_threshold = 5'd30;
      default: top_threshold = 5'd0;
    endcase
  endfunction

  function automatic logic [3:0] half_threshold(input logic [3:0] value);
    case (value)
      4'd1:    half_threshold = 4'd2;
      4'd2:    half_threshold = 4'd5;
      4'd3:    half_threshold = 4'd7;
      4'd4:    half_threshold = 4'd9;
      4'd5:    half_threshold = 4'd11;
      4'd6:    half_threshold = 4'd14;
      default: half_threshold = 4'd0;
    endcase
  endfunction

  function automatic logic [3:0] quarter_threshold(input logic [3:0] value);
    case (value)
      4'd1:    quarter_threshold = 4'd5;
      4'd2:    quarter_threshold = 4'd11;
      default: quarter_threshold = 4'd0;
    endcase
  endfunction

  // --------------------------------------------------------------------------
  // Node split, returns {single, lower value, upper value}
  // --------------------------------------------------------------------------
  function automatic logic [8:0] split(
    input logic [3:0] value,
    input logic [2:0] half_capacity,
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
    else
      single = pick_single;

    rest    = value - {3'd0, single};
    larger  = (rest + 4'd1) >> 1;
    smaller = rest >> 1;

    if (pick_upper)
      split = {single, smaller, larger};
    else
      split = {single, larger, smaller};
  endfunction

  // --------------------------------------------------------------------------
  // Top node, capacity 15, randomized
  // --------------------------------------------------------------------------
  logic            top_pick;
  logic            top_single;
  logic [1:0][3:0] half_value;

  assign top_pick = rnd[4:0] < top_threshold(n);

  assign {top_single, half_value[0], half_value[1]} =
    split(n, 3'd7, top_pick, rnd[5]);

  // --------------------------------------------------------------------------
  // Capacity-7 nodes, randomized
  // --------------------------------------------------------------------------
  logic [1:0]      half_pick;
  logic [1:0]      half_single;
  logic [3:0][3:0] quarter_value;

  for (genvar h = 0; h < 2; h++) begin : g_half
    assign half_pick[h] = rnd[6+5*h +: 4] < half_threshold(half_value[h]);

    assign {half_single[h], quarter_value[2*h], quarter_value[2*h+1]} =
      split(half_value[h], 3'd3, half_pick[h], rnd[10+5*h]);
  end

  // --------------------------------------------------------------------------
  // Capacity-3 nodes, randomized
  // --------------------------------------------------------------------------
  logic [3:0]      quarter_pick;
  logic [3:0]      quarter_single;
  logic [7:0][3:0] leaf_value;

  for (genvar q = 0; q < 4; q++) begin : g_quarter
    assign quarter_pick[q] = rnd[16+5*q +: 4] < quarter_threshold(quarter_value[q]);

    assign {quarter_single[q], leaf_value[2*q], leaf_value[2*q+1]} =
      split(quarter_value[q], 3'd1, quarter_pick[q], rnd[20+5*q]);
  end

  // --------------------------------------------------------------------------
  // Leaf map
  // --------------------------------------------------------------------------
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
