// Continuous health tests on the raw bits: the repetition-count test and the
// adaptive-proportion test of NIST SP 800-90B, section 4.4. Every bit taken
// while TEST is high counts, and FAIL is raised combinationally with the bit
// that reaches either cutoff, so the caller can drop that bit's strobe on the
// same clock edge. The cutoffs come from the generated trng_health_pkg.

`timescale 1ns / 1ps

module trng_health
  import trng_health_pkg::*;
(
    input  logic clk,
    input  logic clear_n,
    input  logic test,
    input  logic raw,
    output logic fail
);

  localparam int unsigned RCT_BITS = $clog2(RCT_CUTOFF + 1);
  localparam int unsigned APT_BITS = $clog2(APT_WINDOW + 1);

  logic                  started;
  logic                  last_bit;
  logic [RCT_BITS-1:0]   run_length;
  logic                  window_bit;
  logic [APT_BITS-2:0]   window_index;
  logic [APT_BITS-1:0]   window_count;
  logic                  run_continues;
  logic                  window_start;
  logic                  window_match;
  logic                  rct_fail;
  logic                  apt_fail;

  assign run_continues = started && raw == last_bit;
  assign window_start  = window_index == '0;
  assign window_match  = !window_start && raw == window_bit;

  assign rct_fail = test && run_continues && run_length + 1'b1 >= RCT_CUTOFF;
  assign apt_fail = test && window_match && window_count + 1'b1 >= APT_CUTOFF;
  assign fail     = rct_fail || apt_fail;

  // Repetition count
  always_ff @(negedge clk or negedge clear_n) begin
    if (!clear_n) begin
      started    <= 1'b0;
      last_bit   <= 1'b0;
      run_length <= '0;
    end else if (test) begin
      started  <= 1'b1;
      last_bit <= raw;
      if (!run_continues)                 run_length <= 1;
      else if (run_length != RCT_CUTOFF)  run_length <= run_length + 1'b1;
    end
  end

  // Adaptive proportion
  // The window index wraps by itself, since the window is a power of two.
  always_ff @(negedge clk or negedge clear_n) begin
    if (!clear_n) begin
      window_bit   <= 1'b0;
      window_index <= '0;
      window_count <= '0;
    end else if (test) begin
      window_index <= window_index + 1'b1;
      if (window_start) begin
        window_bit   <= raw;
        window_count <= 1;
      end else if (window_match) begin
        window_count <= window_count + 1'b1;
      end
    end
  end

endmodule
