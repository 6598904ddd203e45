// Self-checking bench of trng_ctrl

`timescale 1ns / 1ps

module tb_trng_ctrl;

  localparam int PERIOD_NS = 100;
  localparam int WARMUP_EDGES = 16;
  localparam int SYNC_EDGES = 2;
  localparam int SEARCH_EDGES = 40;
  localparam int PATTERN_EDGES = 40;
  localparam int MAX_RISES = 1024;

  logic clk = 1'b0;
  logic rst_n;
  logic en;
  logic raw;
  logic bit_out;
  logic bit_valid;
  logic alarm;

  int failures = 0;
  int unknown_outputs = 0;
  int rise_index = 0;
  int bit_checks = 0;
  logic decision [MAX_RISES];
  logic [15:0] lfsr = 16'hace1;
  time last_fall = 0;
  logic rst_n_at_fall;

  trng_ctrl dut (.*);

  // Clock, rising at multiples of the period
  initial begin
    #(PERIOD_NS);
    forever begin
      clk = 1'b1;
      #(PERIOD_NS / 2) clk = 1'b0;
      #(PERIOD_NS / 2);
    end
  end

  // Comparator model
  // Each decision settles a different time after its rising edge, from 1 to
  // 45 ns, so a capture that depended on the settling time would show.
  always @(posedge clk) begin
    int settle_ns;
    rise_index = rise_index + 1;
    lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    if (rise_index < MAX_RISES) decision[rise_index] = lfsr[0];
    settle_ns = 1 + (rise_index * 13) % 45;
    raw <= #(settle_ns) lfsr[0];
  end

  // Checks and counts
  task automatic check(input logic condition, input string what);
    if (condition !== 1'b1) begin
      failures = failures + 1;
      $display("FAIL at %0t: %s", $time, what);
    end
  endtask

  task automatic count_unknown_outputs;
    if ($isunknown(bit_out)) unknown_outputs = unknown_outputs + 1;
    if ($isunknown(bit_valid)) unknown_outputs = unknown_outputs + 1;
    if ($isunknown(alarm)) unknown_outputs = unknown_outputs + 1;
  endtask

  // Every falling edge
  always @(negedge clk) begin
    last_fall = $time;
    rst_n_at_fall = rst_n;
    #1;
    count_unknown_outputs();
    check(alarm === 1'b0, "ALARM set with the health tests stubbed");
    if (rst_n !== 1'b1 || en !== 1'b1)
      check(bit_valid === 1'b0, "BIT_VALID high in reset or with EN low");
    if (rst_n === 1'b0)
      check(bit_out === 1'b0, "BIT not cleared in reset");
    if (rst_n_at_fall === 1'b1 && rst_n === 1'b1 && rise_index < MAX_RISES) begin
      bit_checks = bit_checks + 1;
      check(bit_out === decision[rise_index], $sformatf(
            "BIT %b is not the decision %b of rising edge %0d",
            bit_out, decision[rise_index], rise_index));
    end
  end

  // Output changes
  // BIT and a rising BIT_VALID move only on a falling edge. BIT_VALID may
  // also fall at once when EN or RST_N goes low.
  always @(bit_out) begin
    if (rst_n === 1'b1 && $time != 0)
      check($time == last_fall, "BIT changed away from a falling edge");
  end

  always @(posedge bit_valid) begin
    check($time == last_fall, "BIT_VALID rose away from a falling edge");
  end

  always @(negedge bit_valid) begin
    if (rst_n === 1'b1 && en === 1'b1)
      check($time == last_fall, "BIT_VALID fell away from a falling edge");
  end

  // Case helpers
  task automatic edges_until_valid(output int edges);
    int edge_count;
    edges = -1;
    edge_count = 0;
    while (edges < 0 && edge_count < SEARCH_EDGES) begin
      @(negedge clk);
      #1;
      edge_count++;
      if (bit_valid === 1'b1) edges = edge_count;
    end
  endtask

  task automatic expect_held_valid(input int edges, input string name);
    repeat (edges) begin
      @(negedge clk);
      #1;
      check(bit_valid === 1'b1, {name, ": BIT_VALID dropped after warm-up"});
    end
  endtask

  task automatic expect_warmup(input int expected, input string name);
    int edges;
    edges_until_valid(edges);
    check(edges == expected, $sformatf("%s: BIT_VALID after %0d falling edges, expected %0d",
                                       name, edges, expected));
    $display("case %s: valid after %0d falling edges (expected %0d)", name, edges, expected);
    if (edges > 0) expect_held_valid(4, name);
  endtask

  task automatic expect_outputs_cleared(input string name);
    count_unknown_outputs();
    check(bit_valid === 1'b0, {name, ": BIT_VALID not cleared at once"});
  endtask

  task automatic at_fall_offset(input int offset_ns);
    @(negedge clk);
    #(offset_ns);
  endtask

  task automatic report;
    $display("bit_latency_checks = %0d", bit_checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
  endtask

  // Cases
  initial begin
    int pattern_ones;
    int pattern_changes;
    int pattern_errors;
    logic previous;

    $timeformat(-9, 1, " ns", 0);

    // Reset
    rst_n = 1'b0;
    en    = 1'bx;
    raw   = 1'bx;
    #1;
    count_unknown_outputs();
    check(bit_out === 1'b0 && bit_valid === 1'b0 && alarm === 1'b0,
          "outputs not cleared by reset without a clock edge");
    #9 en = 1'b1;
    repeat (5) @(negedge clk);
    $display("case reset: outputs cleared, unknown outputs so far %0d", unknown_outputs);

    // Warm-up after reset release
    #30 rst_n = 1'b1;
    expect_warmup(WARMUP_EDGES, "warmup_after_reset");

    // Known raw pattern
    pattern_ones = 0;
    pattern_changes = 0;
    pattern_errors = 0;
    previous = bit_out;
    repeat (PATTERN_EDGES) begin
      @(negedge clk);
      #2;
      if (bit_out !== decision[rise_index]) pattern_errors++;
      if (bit_valid !== 1'b1) pattern_errors++;
      if (bit_out === 1'b1) pattern_ones++;
      if (bit_out !== previous) pattern_changes++;
      previous = bit_out;
    end
    check(pattern_errors == 0, "raw pattern: BIT is not the decision of the same cycle");
    check(pattern_ones > 5 && pattern_ones < PATTERN_EDGES - 5 && pattern_changes > 10,
          "raw pattern too plain to show the latency");
    $display("case raw_pattern: %0d bits, %0d ones, %0d changes, %0d errors",
             PATTERN_EDGES, pattern_ones, pattern_changes, pattern_errors);

    // EN low for one clock
    at_fall_offset(10);
    en = 1'b0;
    #1 expect_outputs_cleared("en_low_1_clock");
    #(PERIOD_NS - 1) en = 1'b1;
    expect_warmup(SYNC_EDGES + WARMUP_EDGES, "en_low_1_clock");

    // Short EN low pulse between two falling edges
    do @(negedge clk); while ($time < 10050);
    check($time == 10050, "short pulse case did not start at 10.05 us");
    check(bit_valid === 1'b1, "short pulse case started without BIT_VALID");
    #10 en = 1'b0;
    #1 expect_outputs_cleared("en_short_pulse");
    #79 en = 1'b1;
    expect_warmup(SYNC_EDGES + WARMUP_EDGES, "en_short_pulse");

    // EN low for five clocks
    at_fall_offset(30);
    en = 1'b0;
    #1 expect_outputs_cleared("en_low_5_clocks");
    #(5 * PERIOD_NS - 1) en = 1'b1;
    expect_warmup(SYNC_EDGES + WARMUP_EDGES, "en_low_5_clocks");

    // Warm-up after a late EN rise
    at_fall_offset(20);
    rst_n = 1'b0;
    en = 1'b0;
    #1 expect_outputs_cleared("late_en_rise");
    repeat (3) @(negedge clk);
    #70 rst_n = 1'b1;
    repeat (6) @(negedge clk);
    #40 en = 1'b1;
    expect_warmup(SYNC_EDGES + WARMUP_EDGES, "late_en_rise");

    // BIT_VALID low in reset
    at_fall_offset(35);
    rst_n = 1'b0;
    #1 expect_outputs_cleared("valid_low_in_reset");
    check(bit_out === 1'b0 && alarm === 1'b0, "valid_low_in_reset: BIT or ALARM not cleared");
    repeat (5) begin
      @(negedge clk);
      #1 check(bit_valid === 1'b0, "valid_low_in_reset: BIT_VALID high in reset");
    end
    #59 rst_n = 1'b1;
    expect_warmup(WARMUP_EDGES, "valid_low_in_reset");

    check(bit_checks > 150, $sformatf("only %0d BIT latency checks", bit_checks));
    report();
    if (failures != 0 || unknown_outputs != 0) $fatal(1, "trng_ctrl bench failed");
    $finish;
  end

  // Time limit
  initial begin
    #(500 * PERIOD_NS);
    check(1'b0, "bench did not finish in 500 clocks");
    report();
    $fatal(1, "trng_ctrl bench timed out");
  end

endmodule
