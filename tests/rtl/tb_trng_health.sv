// Self-checking bench of the health tests inside trng_ctrl. A behavioural
// model of both tests runs on the same tested bits and predicts the exact bit
// at which ALARM rises, and each bad source must also fail within the bits
// that its cutoff allows.

`timescale 1ns / 1ps

module tb_trng_health;
  import trng_health_pkg::*;

  localparam real CLOCK_NS = 100.0;
  localparam int unsigned GOOD_BITS = 200000;

  localparam logic [2:0] GOOD = 3'd0;
  localparam logic [2:0] STUCK_LOW = 3'd1;
  localparam logic [2:0] STUCK_HIGH = 3'd2;
  localparam logic [2:0] BIASED = 3'd3;
  localparam logic [2:0] PERIODIC = 3'd4;
  localparam logic [2:0] WINDOW_EDGE = 3'd5;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        en = 1'b0;
  logic        raw;
  logic [2:0]  kind = GOOD;
  logic [31:0] seed = 32'd1;
  logic        load = 1'b0;
  logic        bit_out;
  logic        bit_valid;
  logic        alarm;

  int unsigned failures = 0;
  int unsigned unknown_outputs = 0;
  logic        reset_seen = 1'b0;

  always #(CLOCK_NS / 2) clk = ~clk;

  // Source hook: the jerk model can replace this instance, with RAW from its comparator
  health_source source (
      .clk (clk),
      .kind(kind),
      .seed(seed),
      .load(load),
      .raw (raw)
  );

  trng_ctrl dut (
      .clk      (clk),
      .rst_n    (rst_n),
      .en       (en),
      .raw      (raw),
      .bit_out  (bit_out),
      .bit_valid(bit_valid),
      .alarm    (alarm)
  );

  // Reference model of both tests
  logic        model_alarm = 1'b0;
  logic        model_started;
  logic        model_last;
  int unsigned model_run;
  logic        model_window_bit;
  int unsigned model_window_index;
  int unsigned model_window_count;
  int unsigned tested_bits;
  int          alarm_bit;

  task automatic model_clear();
    model_started = 1'b0;
    model_run = 0;
    model_window_index = 0;
    model_window_count = 0;
    tested_bits = 0;
    alarm_bit = -1;
  endtask

  function automatic logic model_step(input logic value);
    logic failed = 1'b0;
    if (model_started && value == model_last) begin
      model_run++;
      if (model_run >= RCT_CUTOFF) failed = 1'b1;
    end else begin
      model_run = 1;
    end
    model_started = 1'b1;
    model_last = value;
    if (model_window_index == 0) begin
      model_window_bit = value;
      model_window_count = 1;
    end else if (value == model_window_bit) begin
      model_window_count++;
      if (model_window_count >= APT_CUTOFF) failed = 1'b1;
    end
    model_window_index = (model_window_index + 1) % APT_WINDOW;
    return failed;
  endfunction

  always @(negedge rst_n) model_alarm = 1'b0;
  always @(negedge rst_n or negedge en) model_clear();
  initial model_clear();

  // Edge-by-edge comparison
  always @(negedge clk) begin
    logic tested;
    logic value;
    logic failed;
    tested = dut.health.test;
    value = raw;
    failed = 1'b0;
    if (tested) begin
      failed = model_step(value);
      if (failed && !model_alarm) alarm_bit = tested_bits;
      if (failed) model_alarm = 1'b1;
      tested_bits++;
    end
    #1;
    if (reset_seen && (^{bit_out, bit_valid, alarm} === 1'bx)) begin
      unknown_outputs++;
      $display("FAIL unknown output at %0t: bit %b valid %b alarm %b", $time, bit_out,
               bit_valid, alarm);
    end
    if (alarm !== model_alarm) begin
      failures++;
      $display("FAIL alarm %b against %b at tested bit %0d (%0t)", alarm, model_alarm,
               tested_bits, $time);
    end
    if (tested && bit_valid !== !model_alarm) begin
      failures++;
      $display("FAIL valid %b with alarm %b at tested bit %0d", bit_valid, model_alarm,
               tested_bits);
    end
  end

  task automatic check(input logic condition, input string message);
    if (!condition) begin
      failures++;
      $display("FAIL %s", message);
    end
  endtask

  task automatic reset_and_start();
    @(posedge clk);
    #20 rst_n = 1'b0;
    en = 1'b1;
    repeat (2) @(posedge clk);
    #20 rst_n = 1'b1;
  endtask

  // Restart the source on the bit that the first tested edge takes
  task automatic align_source();
    wait (dut.health.test);
    @(posedge clk);
    #1 load = 1'b1;
    #1 load = 1'b0;
  endtask

  task automatic run_source(input string name, input logic [2:0] source_kind,
                            input int unsigned limit, input int unsigned bits);
    kind = source_kind;
    reset_and_start();
    align_source();
    while (tested_bits < bits && !alarm) @(negedge clk);
    #2;
    if (limit == 0) begin
      check(!alarm && tested_bits >= bits, $sformatf("%s raised the alarm", name));
      $display("case %s: %0d bits, alarm %b", name, tested_bits, alarm);
    end else begin
      check(alarm === 1'b1 && alarm_bit >= 0 && alarm_bit < limit,
            $sformatf("%s: alarm at bit %0d against a limit of %0d", name, alarm_bit, limit));
      $display("case %s: alarm at tested bit %0d (limit %0d)", name, alarm_bit, limit);
    end
  endtask

  initial begin
    $display("cutoffs: repetition %0d, proportion %0d in %0d", RCT_CUTOFF, APT_CUTOFF,
             APT_WINDOW);

    // Reset
    rst_n = 1'b0;
    en = 1'b1;
    #1 load = 1'b1;
    #1 load = 1'b0;
    repeat (3) @(posedge clk);
    reset_seen = 1'b1;
    #1 check(!(^{bit_out, bit_valid, alarm} === 1'bx) && !bit_valid && !alarm,
             "outputs after reset");
    if ((^{bit_out, bit_valid, alarm} === 1'bx)) unknown_outputs++;
    $display("case reset: bit %b valid %b alarm %b", bit_out, bit_valid, alarm);

    // Sources
    seed = 32'd20261224;
    #1 load = 1'b1;
    #1 load = 1'b0;
    run_source("good", GOOD, 0, GOOD_BITS);
    run_source("stuck_low", STUCK_LOW, RCT_CUTOFF, 4 * APT_WINDOW);
    run_source("stuck_high", STUCK_HIGH, RCT_CUTOFF, 4 * APT_WINDOW);
    run_source("biased", BIASED, 2 * APT_WINDOW, 4 * APT_WINDOW);
    run_source("periodic", PERIODIC, 2 * APT_WINDOW, 4 * APT_WINDOW);
    run_source("window_edge", WINDOW_EDGE, 2 * APT_WINDOW, 4 * APT_WINDOW);
    // The cutoff's match is the last bit of the second window
    check(alarm_bit == 2 * APT_WINDOW - 1, "window_edge alarm off the second window's end");

    // EN pulse after the alarm keeps it, a reset clears it
    @(posedge clk);
    #20 en = 1'b0;
    @(posedge clk);
    #20 en = 1'b1;
    repeat (40) @(negedge clk);
    #2 check(alarm && !bit_valid, "alarm held over an EN pulse");
    $display("case en_pulse_in_alarm: alarm %b valid %b", alarm, bit_valid);
    kind = GOOD;
    reset_and_start();
    #1 check(!alarm && !bit_valid, "reset clears the alarm");
    repeat (3 * APT_WINDOW) @(negedge clk);
    #2 check(!alarm && bit_valid, "good source after the alarm's reset");
    $display("case reset_in_alarm: alarm %b valid %b", alarm, bit_valid);

    // EN pulse and reset in warm-up, in a long run and in a window
    kind = STUCK_HIGH;
    reset_and_start();
    repeat (8) @(negedge clk);
    #20 en = 1'b0;
    #30 en = 1'b1;
    align_source();
    repeat (RCT_CUTOFF - 10) @(negedge clk);
    #20 en = 1'b0;
    @(negedge clk);
    #20 en = 1'b1;
    align_source();
    repeat (RCT_CUTOFF - 10) @(negedge clk);
    #20 rst_n = 1'b0;
    @(negedge clk);
    #20 rst_n = 1'b1;
    align_source();
    while (!alarm) @(negedge clk);
    #2 check(alarm_bit == RCT_CUTOFF - 1, $sformatf("stuck run after restarts: alarm at %0d",
                                                   alarm_bit));
    $display("case restarts_in_run: alarm at tested bit %0d", alarm_bit);

    kind = WINDOW_EDGE;
    reset_and_start();
    align_source();
    repeat (APT_WINDOW / 2) @(negedge clk);
    #20 en = 1'b0;
    @(posedge clk);
    #20 en = 1'b1;
    align_source();
    while (!alarm) @(negedge clk);
    #2 check(alarm_bit >= APT_WINDOW && alarm_bit < 2 * APT_WINDOW,
             $sformatf("window after an EN pulse: alarm at %0d", alarm_bit));
    $display("case en_pulse_in_window: alarm at tested bit %0d", alarm_bit);

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
