// ============================================================================
// tb_copsteer_logic.sv
// Self-checking testbench of the DEM logic
// ============================================================================

`timescale 1ns / 1ps

module tb_copsteer_logic;

  localparam real PERIOD        = 4.0;
  localparam int  HOLD_CYCLES   = 1000;
  localparam int  PLAIN_CYCLES  = 20000;
  localparam int  MESSAGE_LIMIT = 20;
  localparam real LIT_TOLERANCE = 0.08;

  logic        clk    = 1'b0;
  logic        rst_n  = 1'b1;
  logic        dem_en = 1'bx;
  logic [7:0]  code   = 'x;
  logic [14:0] u;
  logic [3:0]  b;

  copsteer_logic dut (
    .clk    (clk),
    .rst_n  (rst_n),
    .dem_en (dem_en),
    .code   (code),
    .u      (u),
    .b      (b)
  );

  always #(PERIOD / 2) clk = ~clk;

  int failures       = 0;
  int reset_unknowns = 0;
  int seed           = 1;

  task automatic fail(input string what);
    failures++;
    if (failures <= MESSAGE_LIMIT)
      $display("FAIL %0t: %s", $realtime, what);
  endtask

  // --------------------------------------------------------------------------
  // Reference pipeline, two clocks from input to output
  // --------------------------------------------------------------------------
  logic [7:0] code_1, code_2;
  logic       dem_1, dem_2;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      {code_1, code_2} <= '0;
      {dem_1, dem_2}   <= '0;
    end else begin
      code_1 <= code;
      code_2 <= code_1;
      dem_1  <= dem_en;
      dem_2  <= dem_1;
    end
  end

  function automatic logic [14:0] thermometer(input logic [3:0] msb);
    for (int j = 0; j < 15; j++)
      thermometer[j] = (msb > j);
  endfunction

  // --------------------------------------------------------------------------
  // Node choices seen while one MSB value is held
  // --------------------------------------------------------------------------
  // Node 0 is the top node, nodes 1 and 2 the capacity-7 nodes over u[6:0]
  // and u[14:8], and node 3 + q the capacity-3 node over u[4q+2:4q].
  // Choices are indexed by the value the node received.
  localparam int NODES = 7;

  bit seen_single    [NODES][16][2];
  bit seen_direction [NODES][16][2][2];
  int top_lit;
  int top_visits;

  task automatic clear_choices();
    top_lit    = 0;
    top_visits = 0;
    for (int node = 0; node < NODES; node++)
      for (int value = 0; value < 16; value++)
        for (int s = 0; s < 2; s++) begin
          seen_single[node][value][s]       = 1'b0;
          seen_direction[node][value][s][0] = 1'b0;
          seen_direction[node][value][s][1] = 1'b0;
        end
  endtask

  task automatic record_node(input int node, input int half_capacity,
                             input int single, input int lower, input int upper);
    int value;

    value = single + lower + upper;
    if (value == 0 && single != 0)
      fail($sformatf("node %0d lit its single cell with no ones", node));
    if (value == 2 * half_capacity + 1 && single != 1)
      fail($sformatf("node %0d full but single cell off", node));
    if (lower > upper + 1 || upper > lower + 1)
      fail($sformatf("node %0d split %0d/%0d", node, lower, upper));

    seen_single[node][value][single] = 1'b1;
    if ((value - single) % 2 == 1)
      seen_direction[node][value][single][upper > lower] = 1'b1;
  endtask

  // Both choices must appear wherever the node met a value that allows both.
  task automatic check_choices(input int msb);
    int half_capacity;

    for (int node = 0; node < NODES; node++) begin
      half_capacity = (node == 0) ? 7 : (node < 3) ? 3 : 1;
      for (int value = 1; value <= 2 * half_capacity; value++) begin
        if (seen_single[node][value][0] != seen_single[node][value][1])
          fail($sformatf("n=%0d node %0d value %0d kept its single cell at %0d",
                         msb, node, value, seen_single[node][value][1]));
        for (int s = 0; s < 2; s++)
          if (seen_single[node][value][s] && (value - s) % 2 == 1 &&
              !(seen_direction[node][value][s][0] && seen_direction[node][value][s][1]))
            fail($sformatf("n=%0d node %0d value %0d single %0d used one direction",
                           msb, node, value, s));
      end
    end

    if (!seen_single[0][msb][0] && !seen_single[0][msb][1])
      fail($sformatf("n=%0d top node never seen", msb));

    // The top node's single cell must be lit about n/15 of the time. The
    // LFSR run of this bench stays within 0.019 of it, and a chance of one
    // half at every n would miss by up to 0.43.
    if (top_visits == 0 ||
        real'(top_lit) / top_visits > msb / 15.0 + LIT_TOLERANCE ||
        real'(top_lit) / top_visits < msb / 15.0 - LIT_TOLERANCE)
      fail($sformatf("n=%0d top single cell lit %0d of %0d clocks", msb, top_lit, top_visits));
  endtask

  // --------------------------------------------------------------------------
  // Cycle check at the falling edge
  // --------------------------------------------------------------------------
  bit checking = 1'b0;

  always @(negedge clk) begin
    if (checking) begin
      // Each vector is tested on its own, because Icarus 13 can report a known
      // concatenation as unknown after a variable index into an array.
      if ($isunknown(u) || $isunknown(b)) begin
        reset_unknowns++;
        if (reset_unknowns <= MESSAGE_LIMIT)
          $display("UNKNOWN %0t: u=%b b=%b", $realtime, u, b);
      end else begin
        if (b !== code_2[3:0])
          fail($sformatf("b=%0d, expected %0d", b, code_2[3:0]));

        if (!dem_2) begin
          if (u !== thermometer(code_2[7:4]))
            fail($sformatf("u=%b is not the thermometer code of %0d", u, code_2[7:4]));
        end else begin
          if ($countones(u) != code_2[7:4])
            fail($sformatf("u=%b has %0d ones, expected %0d", u, $countones(u), code_2[7:4]));
          record_node(0, 7, u[7],  $countones(u[6:0]), $countones(u[14:8]));
          top_lit    += u[7];
          top_visits += 1;
          record_node(1, 3, u[3],  $countones(u[2:0]), $countones(u[6:4]));
          record_node(2, 3, u[11], $countones(u[10:8]), $countones(u[14:12]));
          for (int q = 0; q < 4; q++)
            record_node(3 + q, 1, u[4*q+1], u[4*q], u[4*q+2]);
        end
      end
    end
  end

  // --------------------------------------------------------------------------
  // LFSR against single shifts
  // --------------------------------------------------------------------------
  // The reference takes 36 shifts of x^37 + x^5 + x^4 + x^3 + x^2 + x + 1
  // one at a time each clock. With +states=FILE the first STATE_DUMP states
  // from reset are written there, one hex line each.
  localparam logic [36:0] LFSR_SEED  = 37'h0_5EED_ACE1;
  localparam int          STATE_DUMP = 4096;

  logic [36:0] lfsr_expected;
  int          lfsr_clocks = 0;
  int          lfsr_file   = 0;
  bit          lfsr_watch  = 1'b0;

  always @(negedge rst_n)
    lfsr_expected = LFSR_SEED;

  function automatic logic [36:0] lfsr_shift(input logic [36:0] value);
    return {value[35:0], value[36] ^ value[4] ^ value[3] ^ value[2] ^ value[1] ^ value[0]};
  endfunction

  always @(posedge clk) begin
    if (lfsr_watch && rst_n) begin
      if (lfsr_file != 0 && lfsr_clocks < STATE_DUMP)
        $fdisplay(lfsr_file, "%h", dut.lfsr_state);
      #0.1;
      for (int step = 0; step < 36; step++)
        lfsr_expected = lfsr_shift(lfsr_expected);
      lfsr_clocks++;
      if (dut.lfsr_state !== lfsr_expected)
        fail($sformatf("LFSR state %h, single shifts give %h", dut.lfsr_state, lfsr_expected));
      if (dut.lfsr_state == '0)
        fail("LFSR reached zero");
    end
  end

  // --------------------------------------------------------------------------
  // Stimulus
  // --------------------------------------------------------------------------
  task automatic drive(input logic enable, input logic [7:0] value);
    @(negedge clk);
    dem_en = enable;
    code   = value;
  endtask

  task automatic expect_outputs(input logic [14:0] u_expected, input logic [3:0] b_expected,
                                input string when);
    if (u !== u_expected || b !== b_expected)
      fail($sformatf("%s: u=%b b=%b, expected u=%b b=%b",
                     when, u, b, u_expected, b_expected));
  endtask

  initial begin
    string state_name;

    $timeformat(-9, 3, " ns", 0);
    if ($value$plusargs("states=%s", state_name)) begin
      lfsr_file = $fopen(state_name, "w");
      if (lfsr_file == 0) begin
        $display("ERROR: cannot write %s", state_name);
        $fatal(1);
      end
    end

    // Reset with unknown inputs, asserted between clock edges
    repeat (3) @(posedge clk);
    #1.3 rst_n = 1'b0;
    #0.1 checking = 1'b1;
    if ($isunknown(u) || $isunknown(b)) begin
      reset_unknowns++;
      $display("UNKNOWN %0t: outputs not cleared by asynchronous reset", $realtime);
    end
    expect_outputs('0, '0, "during reset");
    repeat (3) @(posedge clk);
    drive(1'b0, 8'h00);
    if (dut.lfsr_state !== LFSR_SEED)
      fail($sformatf("LFSR state %h in reset, seed %h", dut.lfsr_state, LFSR_SEED));
    rst_n = 1'b1;
    lfsr_watch = 1'b1;
    repeat (4) drive(1'b0, 8'h00);

    // Latency, a one-clock pulse of code B7
    drive(1'b0, 8'hB7);
    drive(1'b0, 8'h00);
    expect_outputs('0, '0, "one clock after the code");
    drive(1'b0, 8'h00);
    expect_outputs(thermometer(4'hB), 4'h7, "two clocks after the code");
    drive(1'b0, 8'h00);
    expect_outputs('0, '0, "three clocks after the code");

    // DEM off, random codes
    repeat (PLAIN_CYCLES) drive(1'b0, 8'($random(seed)));

    // DEM on, each MSB value held with random LSBs
    for (int msb = 0; msb < 16; msb++) begin
      drive(1'b1, {4'(msb), 4'($random(seed))});
      drive(1'b1, {4'(msb), 4'($random(seed))});
      clear_choices();
      repeat (HOLD_CYCLES) drive(1'b1, {4'(msb), 4'($random(seed))});
      @(negedge clk);
      if (msb >= 1 && msb <= 14)
        check_choices(msb);
    end

    // Random codes and random DEM enable
    repeat (2000) drive(1'($random(seed)), 8'($random(seed)));

    // Reset in mid-run, asserted between clock edges
    repeat (2) drive(1'b1, 8'hF5);
    @(posedge clk);
    #0.7 rst_n = 1'b0;
    #0.1 expect_outputs('0, '0, "mid-run reset");
    repeat (2) @(posedge clk);
    drive(1'b1, 8'h00);
    rst_n = 1'b1;
    repeat (4) drive(1'b1, 8'($random(seed)));
    checking = 1'b0;

    if (lfsr_clocks < PLAIN_CYCLES)
      fail($sformatf("LFSR checked on %0d clocks", lfsr_clocks));
    if (lfsr_file != 0)
      $fclose(lfsr_file);

    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

  // A hung run must not print its figures.
  initial begin
    #(PERIOD * 200000);
    $display("ERROR: watchdog expired before the end of the bench");
    $fatal(1);
  end

endmodule
