// =============================================================================
// licora_seq.sv    Licora wake-up sequencer
// =============================================================================

`timescale 1ns / 1ps

module licora_seq #(
  parameter int READY_CLOCKS   = 4,
  parameter int DROP_CLOCKS    = 32,
  parameter int TIMEOUT_CLOCKS = 64
) (
  input  logic clk,
  input  logic rst_n,
  input  logic en,
  input  logic pg,
  output logic en_bias,
  output logic en_amp,
  output logic en_pass,
  output logic ss_run,
  output logic ready,
  output logic timeout
);

  // ---------------------------------------------------------------------------
  // Synchronisers
  // ---------------------------------------------------------------------------

  logic [1:0] en_sync;
  logic [1:0] pg_sync;
  logic       en_s;
  logic       pg_s;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en_sync <= '0;
      pg_sync <= '0;
    end else begin
      en_sync <= {en_sync[0], en};
      pg_sync <= {pg_sync[0], pg};
    end
  end

  assign en_s = en_sync[1];
  assign pg_s = pg_sync[1];

  // ---------------------------------------------------------------------------
  // Enable chain
  // ---------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en_bias <= 1'b0;
      en_amp  <= 1'b0;
      en_pass <= 1'b0;
      ss_run  <= 1'b0;
    end else begin
      en_bias <= en_s;
      en_amp  <= en_s & en_bias;
      en_pass <= en_s & en_amp;
      ss_run  <= en_s & en_pass;
    end
  end

  // ---------------------------------------------------------------------------
  // Ready and timeout
  // ---------------------------------------------------------------------------

  // The counters saturate at their limits, so they never wrap while en stays
  // high. Each one clears when en falls, so every wake-up starts alike.
  localparam int HIGH_BITS = $clog2(READY_CLOCKS + 1);
  localparam int LOW_BITS  = $clog2(DROP_CLOCKS + 1);
  localparam int WAKE_BITS = $clog2(TIMEOUT_CLOCKS + 1);

  localparam logic [HIGH_BITS-1:0] HIGH_FULL = HIGH_BITS'(READY_CLOCKS);
  localparam logic [LOW_BITS-1:0]  LOW_FULL  = LOW_BITS'(DROP_CLOCKS);
  localparam logic [WAKE_BITS-1:0] WAKE_FULL = WAKE_BITS'(TIMEOUT_CLOCKS);

  logic [HIGH_BITS-1:0] high_count;
  logic [LOW_BITS-1:0]  low_count;
  logic [WAKE_BITS-1:0] wake_count;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      high_count <= '0;
      low_count  <= '0;
      wake_count <= '0;
      ready      <= 1'b0;
      timeout    <= 1'b0;
    end else if (!en_s) begin
      high_count <= '0;
      low_count  <= '0;
      wake_count <= '0;
      ready      <= 1'b0;
      timeout    <= 1'b0;
    end else begin
      if (!ss_run || !pg_s)
        high_count <= '0;
      else if (high_count != HIGH_FULL)
        high_count <= high_count + 1'b1;

      if (pg_s)
        low_count <= '0;
      else if (low_count != LOW_FULL)
        low_count <= low_count + 1'b1;

      if (en_bias && wake_count != WAKE_FULL)
        wake_count <= wake_count + 1'b1;

      if (!ready && ss_run && pg_s && high_count == HIGH_FULL - 1'b1)
        ready <= 1'b1;
      else if (ready && !pg_s && low_count == LOW_FULL - 1'b1)
        ready <= 1'b0;

      if (!ready && !timeout && wake_count == WAKE_FULL - 1'b1)
        timeout <= 1'b1;
    end
  end

endmodule
