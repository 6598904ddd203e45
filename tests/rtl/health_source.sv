// Seeded bit sources for the reset, EN and window cases of the health-test
// bench (raw changes after the rising CLK edge, as the comparator's).

`timescale 1ns / 1ps

module health_source
  import health_kinds_pkg::*;
#(
    parameter int unsigned DELAY_NS = 15
) (
    input  logic        clk,
    input  logic [1:0]  kind,
    input  logic [31:0] seed,
    input  logic        load,
    output logic        raw
);

  logic [31:0] state;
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
      index = 0;
    end else begin
      state = xorshift(state);
      index = index + 1;
    end
    case (kind)
      GOOD:        raw <= #(DELAY_NS) state[31];
      STUCK_HIGH:  raw <= #(DELAY_NS) 1'b1;
      WINDOW_EDGE: raw <= #(DELAY_NS) window_edge(index);
      default:     raw <= #(DELAY_NS) 1'bx;
    endcase
  end

endmodule
