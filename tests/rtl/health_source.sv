// Seeded bit sources for the health-test bench. The bench drives trng_ctrl's
// RAW from this module's raw port, so the jerk model can take its place with
// the same ports (raw changes after the rising CLK edge, as the comparator's).

`timescale 1ns / 1ps

module health_source #(
    parameter int unsigned DELAY_NS = 15
) (
    input  logic        clk,
    input  logic [2:0]  kind,
    input  logic [31:0] seed,
    input  logic        load,
    output logic        raw
);

  localparam logic [2:0] GOOD = 3'd0;
  localparam logic [2:0] STUCK_LOW = 3'd1;
  localparam logic [2:0] STUCK_HIGH = 3'd2;
  localparam logic [2:0] BIASED = 3'd3;
  localparam logic [2:0] PERIODIC = 3'd4;
  localparam logic [2:0] WINDOW_EDGE = 3'd5;

  // Ones fraction of the biased source, 0.9 against the cutoff's 793/1024
  localparam logic [31:0] BIAS_THRESHOLD = 32'd3865470566;
  localparam int unsigned PERIOD = 10;

  logic [31:0] state;
  int unsigned phase;
  int unsigned index;

  function automatic logic [31:0] xorshift(input logic [31:0] value);
    logic [31:0] next;
    next = value ^ (value << 13);
    next = next ^ (next >> 17);
    return next ^ (next << 5);
  endfunction

  // Even windows hold one match fewer than the cutoff and odd ones exactly
  // the cutoff, spread evenly so that no run comes near the repetition cutoff.
  function automatic logic window_edge(input int unsigned position);
    int unsigned offset;
    int unsigned ones;
    offset = position % trng_health_pkg::APT_WINDOW;
    ones = trng_health_pkg::APT_CUTOFF - 1 + (position / trng_health_pkg::APT_WINDOW) % 2;
    return (offset * ones) % trng_health_pkg::APT_WINDOW < ones;
  endfunction

  always @(posedge clk or posedge load) begin
    if (load) begin
      state = seed == 0 ? 32'h1 : seed;
      phase = 0;
      index = 0;
    end else begin
      state = xorshift(state);
      phase = (phase + 1) % PERIOD;
      index = index + 1;
    end
    case (kind)
      GOOD:       raw <= #(DELAY_NS) state[31];
      STUCK_LOW:  raw <= #(DELAY_NS) 1'b0;
      STUCK_HIGH: raw <= #(DELAY_NS) 1'b1;
      BIASED:     raw <= #(DELAY_NS) state < BIAS_THRESHOLD;
      PERIODIC:   raw <= #(DELAY_NS) phase != PERIOD - 1;
      WINDOW_EDGE: raw <= #(DELAY_NS) window_edge(index);
      default:    raw <= #(DELAY_NS) 1'bx;
    endcase
  end

endmodule
