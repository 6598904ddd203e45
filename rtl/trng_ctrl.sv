// Control logic of the driftchaos entropy source. The comparator decides on
// the rising CLK edge and this block takes RAW on the following falling edge,
// where BIT and BIT_VALID also change, so BIT is always one half cycle behind
// the decision. BIT_VALID rises after a warm-up of WARMUP_CLOCKS falling edges
// counted from the later of reset release and the synchronised rise of EN.

`timescale 1ns / 1ps

module trng_ctrl (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic raw,
    output logic bit_out,    // IP pin BIT
    output logic bit_valid,
    output logic alarm
);

  localparam int unsigned WARMUP_CLOCKS = 16;

  logic       clear_n;
  logic [1:0] en_sync;
  logic [$clog2(WARMUP_CLOCKS)-1:0] warmup_count;
  logic       warmup_done;
  logic       health_fail;

  assign clear_n     = rst_n & en;
  assign warmup_done = warmup_count == WARMUP_CLOCKS - 1;

  // Enable synchroniser
  // EN low clears it at once and only the rise of EN is synchronised, so a
  // pulse too short to be seen by any clock edge still restarts the warm-up.
  always_ff @(negedge clk or negedge en) begin
    if (!en) en_sync <= '0;
    else     en_sync <= {en_sync[0], 1'b1};
  end

  // Warm-up and strobe
  always_ff @(negedge clk or negedge clear_n) begin
    if (!clear_n) begin
      warmup_count <= '0;
      bit_valid    <= 1'b0;
    end else if (en_sync[1]) begin
      if (!warmup_done) warmup_count <= warmup_count + 1'b1;
      bit_valid <= warmup_done && !alarm && !health_fail;
    end
  end

  // Health tests
  trng_health health (
      .clk    (clk),
      .clear_n(clear_n),
      .test   (en_sync[1] && warmup_done),
      .raw    (raw),
      .fail   (health_fail)
  );

  // Bit register
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) bit_out <= 1'b0;
    else        bit_out <= raw;
  end

  // Sticky alarm
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)           alarm <= 1'b0;
    else if (health_fail) alarm <= 1'b1;
  end

endmodule
