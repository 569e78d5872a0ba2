// ============================================================================
// tb_copsteer_prdem.sv
// Exhaustive testbench of the PRDEM switching tree
// ============================================================================

`timescale 1ns / 1ps

module tb_copsteer_prdem;

  logic [3:0]  n;
  logic [5:0]  rnd;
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

  // One node against the rule. Randomized nodes take the single cell and
  // the direction from their bits, fixed nodes split by the value's LSB.
  task automatic check_node(
    input string name,
    input int    half_capacity,
    input bit    randomized,
    input bit    pick_single,
    input bit    pick_upper,
    input int    single,
    input int    lower,
    input int    upper
  );
    int value;
    int expected_single;
    int rest;
    int larger;
    int smaller;
    int expected_lower;
    int expected_upper;

    value = single + lower + upper;
    checks++;

    if (value == 0)
      expected_single = 0;
    else if (value == 2 * half_capacity + 1)
      expected_single = 1;
    else if (randomized)
      expected_single = pick_single;
    else
      expected_single = value % 2;

    rest    = value - expected_single;
    larger  = (rest + 1) / 2;
    smaller = rest / 2;
    if (randomized && pick_upper) begin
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

  initial begin
    for (int value = 0; value < 16; value++) begin
      for (int bits = 0; bits < 64; bits++) begin
        n   = value[3:0];
        rnd = bits[5:0];
        #1;

        // Ones and unknowns
        checks++;
        if ($isunknown(cells))
          fail("unknown cell");
        if ($countones(cells) != value)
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
        check_node("top", 7, 1'b1, rnd[0], rnd[1],
                   cells[7], $countones(cells[6:0]), $countones(cells[14:8]));
        check_node("lower 7", 3, 1'b1, rnd[2], rnd[3],
                   cells[3], $countones(cells[2:0]), $countones(cells[6:4]));
        check_node("upper 7", 3, 1'b1, rnd[4], rnd[5],
                   cells[11], $countones(cells[10:8]), $countones(cells[14:12]));
        for (int q = 0; q < 4; q++)
          check_node($sformatf("3-node %0d", q), 1, 1'b0, 1'b0, 1'b0,
                     cells[4*q+1], cells[4*q], cells[4*q+2]);
      end
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
