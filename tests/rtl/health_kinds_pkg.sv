// Kinds of the seeded sources in the health-test bench

`timescale 1ns / 1ps

package health_kinds_pkg;

  localparam logic [1:0] GOOD = 2'd0;
  localparam logic [1:0] STUCK_HIGH = 2'd1;
  localparam logic [1:0] WINDOW_EDGE = 2'd2;

endpackage
