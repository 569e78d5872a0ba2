// ============================================================================
// tb_copsteer_prdem.sv
// Exhaustive testbench of the PRDEM switching tree
// ============================================================================

`timescale 1ns / 1ps

module tb_copsteer_prdem;

  logic [3:0]  n;
  logic [35:0] rnd;
  logic [14:0] cells;

  copsteer_prdem dut (
    .n     (n),
    .rnd   (rnd),
    .cells (cells)
  );

  int failures = 0;
  int checks   = 0;

  task automatic fail(input string what);
    failures++;
    if (failures <= 20)
      $display("FAIL n=%0d rnd=%b cells=%b: %s", n, rnd, cells, what);
  endtask

  // One node against the rule. A node lights its single cell when its word of
  // word_bits bits is below round(2^word_bits v / (2k + 1)) and takes the
  // direction from its next bit.
  task automatic check_node(
    input string name,
    input int    half_capacity,
    input int    word,
    input int    word_bits,
    input bit    pick_upper,
    input int    single,
    input int    lower,
    input int    upper
  );
    int value;
    int capacity;
    int threshold;
    int expected_single;
    int rest;
    int larger;
    int smaller;
    int expected_lower;
    int expected_upper;

    value    = single + lower + upper;
    capacity = 2 * half_capacity + 1;
    checks++;

    threshold = (2 * (value << word_bits) + capacity) / (2 * capacity);
    if (value == 0)
      expected_single = 0;
    else if (value == capacity)
      expected_single = 1;
    else
      expected_single = (word < threshold);

    rest    = value - expected_single;
    larger  = (rest + 1) / 2;
    smaller = rest / 2;
    if (pick_upper) begin
      expected_lower = smaller;
      expected_upper = larger;
    end else begin
      expected_lower = larger;
      expected_upper = smaller;
    end

    if (value > 2 * half_capacity + 1)
      fail($sformatf("%s received %0d ones", name, value));
    if (single != expected_single)
      fail($sformatf("%s single cell %0d, rule gives %0d", name, single, expected_single));
    if (lower != expected_lower || upper != expected_upper)
      fail($sformatf("%s split %0d/%0d, rule gives %0d/%0d",
                     name, lower, upper, expected_lower, expected_upper));
  endtask

  // --------------------------------------------------------------------------
  // Tied inputs
  // --------------------------------------------------------------------------
  // Column index[5:0] is the top node's word and direction, index[10:6] the
  // lower capacity-7 node's (the upper node takes its complement) and
  // index[15:11] capacity-3 node 0's (nodes 1 to 3 take it through their own
  // XOR masks). Over 16 counts and 65536 columns every node meets every value
  // it can receive with every word and direction of its own.
  function automatic logic [35:0] tied_word(input int index);
    logic [5:0] top;
    logic [4:0] half;
    logic [4:0] quarter;

    top     = index[5:0];
    half    = index[10:6];
    quarter = index[15:11];
    return {quarter ^ 5'b10110, quarter ^ 5'b01011, ~quarter, quarter, ~half, half, top};
  endfunction

  // --------------------------------------------------------------------------
  // Node rules
  // --------------------------------------------------------------------------
  task automatic check_input();
    checks++;
    if ($isunknown(cells))
      fail("unknown cell");
    if ($countones(cells) != n)
      fail($sformatf("%0d ones", $countones(cells)));

    // Capacity of every half
    for (int h = 0; h < 2; h++)
      if (dut.half_value[h] > 7)
        fail($sformatf("capacity-7 half %0d received %0d", h, dut.half_value[h]));
    for (int q = 0; q < 4; q++)
      if (dut.quarter_value[q] > 3)
        fail($sformatf("capacity-3 half %0d received %0d", q, dut.quarter_value[q]));
    for (int l = 0; l < 8; l++)
      if (dut.leaf_value[l] > 1)
        fail($sformatf("leaf %0d received %0d", l, dut.leaf_value[l]));

    // Node rules, read from the leaf map
    check_node("top", 7, rnd[4:0], 5, rnd[5],
               cells[7], $countones(cells[6:0]), $countones(cells[14:8]));
    check_node("lower 7", 3, rnd[9:6], 4, rnd[10],
               cells[3], $countones(cells[2:0]), $countones(cells[6:4]));
    check_node("upper 7", 3, rnd[14:11], 4, rnd[15],
               cells[11], $countones(cells[10:8]), $countones(cells[14:12]));
    check_node("3-node 0", 1, rnd[19:16], 4, rnd[20], cells[1],  cells[0],  cells[2]);
    check_node("3-node 1", 1, rnd[24:21], 4, rnd[25], cells[5],  cells[4],  cells[6]);
    check_node("3-node 2", 1, rnd[29:26], 4, rnd[30], cells[9],  cells[8],  cells[10]);
    check_node("3-node 3", 1, rnd[34:31], 4, rnd[35], cells[13], cells[12], cells[14]);
  endtask

  // --------------------------------------------------------------------------
  // Table of every input
  // --------------------------------------------------------------------------
  // With +table=FILE the bench writes the cell word of all 16 x 65536 tied
  // inputs, one hex line each in the order n * 65536 + index, and checks
  // nothing else.
  task automatic write_table(input string name);
    int file;

    file = $fopen(name, "w");
    if (file == 0) begin
      $display("ERROR: cannot write %s", name);
      $fatal(1);
    end
    for (int value = 0; value < 16; value++)
      for (int index = 0; index < 65536; index++) begin
        n   = value[3:0];
        rnd = tied_word(index);
        #1 $fdisplay(file, "%h", cells);
      end
    $fclose(file);
  endtask

  initial begin
    string table_name;

    if ($value$plusargs("table=%s", table_name)) begin
      write_table(table_name);
      $finish;
    end

    // Ones, unknowns and node rules for every tied input
    for (int value = 0; value < 16; value++)
      for (int index = 0; index < 65536; index++) begin
        n   = value[3:0];
        rnd = tied_word(index);
        #1 check_input();
      end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
