// Self-checking bench of the health tests inside trng_ctrl. A behavioural
// model of both tests runs on the same tested bits and predicts the exact bit
// at which ALARM rises, and each bad source must also fail within the bits
// that its cutoff allows. Built with JERK_SOURCE, the jerk model drives RAW and
// one run takes the source case named by +case= (the model reads its own
// parameters from plusargs); without it, seeded sources drive the reset, EN and
// window cases.

`timescale 1ns / 1ps

module tb_trng_health;
  import trng_health_pkg::*;
  import health_kinds_pkg::*;

  localparam real CLOCK_NS = 100.0;
  localparam int unsigned GOOD_BITS = 1000000;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        en = 1'b0;
  logic        raw;
  logic [1:0]  kind = GOOD;
  logic [31:0] seed = 32'd1;
  logic        load = 1'b0;
  logic        bit_out;
  logic        bit_valid;
  logic        alarm;

  int unsigned failures = 0;
  int unsigned unknown_outputs = 0;
  logic        reset_seen = 1'b0;

  always #(CLOCK_NS / 2) clk = ~clk;

`ifdef JERK_SOURCE
  real x_vu;

  jerk_model source (
      .clk    (clk),
      .rst_n  (1'b1),
      .raw_bit(raw),
      .x_vu   (x_vu)
  );
`else
  health_source source (
      .clk (clk),
      .kind(kind),
      .seed(seed),
      .load(load),
      .raw (raw)
  );
`endif

  trng_ctrl dut (.*);

  // Reference model of both tests
  logic        model_alarm = 1'b0;
  logic        model_started;
  logic        model_last;
  int unsigned model_run;
  logic        model_window_bit;
  int unsigned model_window_index;
  int unsigned model_window_count;
  int unsigned tested_bits;
  int unsigned tested_ones;
  int          alarm_bit;

  task automatic model_clear();
    model_started = 1'b0;
    model_run = 0;
    model_window_index = 0;
    model_window_count = 0;
    tested_bits = 0;
    tested_ones = 0;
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
      tested_ones += value;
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

  // Restart a seeded source on the bit that the first tested edge takes
  task automatic align_source();
    wait (dut.health.test);
`ifndef JERK_SOURCE
    @(posedge clk);
    #1 load = 1'b1;
    #1 load = 1'b0;
`endif
  endtask

  task automatic run_source(input string name, input int unsigned limit,
                            input int unsigned bits);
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

`ifdef JERK_SOURCE
  // Expected tested bit of the first alarm for independent bits whose more
  // common value has probability p. The repetition test waits for a run of
  // RCT_CUTOFF, and the proportion test, once p exceeds its cutoff, for the
  // first window that opens on the common value and then (APT_CUTOFF - 1) / p
  // bits into it.
  function automatic real predicted_bit(input real p);
    real run_bits;
    real window_bits;
    if (p > 1.0 - 1.0e-9) return real'(RCT_CUTOFF - 1);
    run_bits = (1.0 - p ** RCT_CUTOFF) / ((1.0 - p) * p ** RCT_CUTOFF) - 1.0;
    if (p * APT_WINDOW < APT_CUTOFF) return run_bits;
    window_bits = (1.0 - p) / p * APT_WINDOW + (APT_CUTOFF - 1) / p;
    return window_bits < run_bits ? window_bits : run_bits;
  endfunction

  // Stuck cases must also be stuck at their own value
  task automatic model_case();
    string name;
    int unsigned bits;
    bits = GOOD_BITS;
    void'($value$plusargs("bits=%d", bits));
    if (!$value$plusargs("case=%s", name)) name = "";
    case (name)
      "good": run_source(name, 0, bits);
      "biased", "periodic": run_source(name, 2 * APT_WINDOW, 4 * APT_WINDOW);
      "stuck_low": begin
        run_source(name, RCT_CUTOFF, 4 * APT_WINDOW);
        check(tested_bits > 0 && tested_ones == 0, "stuck_low source gave ones");
      end
      "stuck_high": begin
        run_source(name, RCT_CUTOFF, 4 * APT_WINDOW);
        check(tested_bits > 0 && tested_ones == tested_bits, "stuck_high source gave zeros");
      end
      default: check(1'b0, $sformatf("unknown case '%s'", name));
    endcase
    report_prediction(name);
  endtask

  task automatic report_prediction(input string name);
    real ones_fraction;
    real common;
    ones_fraction = tested_bits == 0 ? 0.0 : real'(tested_ones) / real'(tested_bits);
    common = ones_fraction > 0.5 ? ones_fraction : 1.0 - ones_fraction;
    if (alarm_bit < 0)
      $display("bits to alarm of %s: none in %0d (predicted %.3g at a ones fraction of %.4f)",
               name, tested_bits, predicted_bit(common) + 1.0, ones_fraction);
    else
      $display("bits to alarm of %s: %0d (predicted %.0f at a ones fraction of %.4f)", name,
               alarm_bit + 1, predicted_bit(common) + 1.0, ones_fraction);
  endtask

  initial begin
    $display("cutoffs: repetition %0d, proportion %0d in %0d", RCT_CUTOFF, APT_CUTOFF,
             APT_WINDOW);
    rst_n = 1'b0;
    en = 1'b1;
    repeat (3) @(posedge clk);
    model_case();
    $display("failures = %0d", failures);
    $finish;
  end
`else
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

    // Window edge
    seed = 32'd20261224;
    #1 load = 1'b1;
    #1 load = 1'b0;
    kind = WINDOW_EDGE;
    run_source("window_edge", 2 * APT_WINDOW, 4 * APT_WINDOW);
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
`endif

endmodule
