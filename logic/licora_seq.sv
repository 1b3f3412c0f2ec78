// =============================================================================
// licora_seq.sv    Licora wake-up sequencer
// =============================================================================

`timescale 1ns / 1ps

module licora_seq (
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

  localparam int READY_CLOCKS   = 4;
  localparam int DROP_CLOCKS    = 32;
  localparam int TIMEOUT_CLOCKS = 64;

  // ---------------------------------------------------------------------------
  // Clock gate
  // ---------------------------------------------------------------------------

  // The gate is an AND, whose output and inner nodes hold still while its
  // enable is low, so nothing in the sequencer toggles in power-down. The raw
  // en opens it, so that the synchroniser sees en, and busy_held keeps it open
  // until every flop has cleared after en falls. clk drives the AND's B input,
  // the lower of its two series NMOS, so that a toggling clk only moves a node
  // that is already at ground.
  logic gclk;
  logic busy;
  logic busy_held;
  logic gate_enable;

  assign gate_enable = en | busy_held;

`ifdef SYNTHESIS
  (* keep *) sg13g2_and2_1 clock_gate (.A(gate_enable), .B(clk), .X(gclk));
`else
  assign gclk = clk & gate_enable;
`endif

  // busy changes just after a rising edge, while clk is high, when the AND
  // would pass it to gclk. It is taken again on the falling edge, so the
  // enable changes only while clk is low.
  always_ff @(negedge gclk or negedge rst_n)
    if (!rst_n)
      busy_held <= 1'b0;
    else
      busy_held <= busy;

  // ---------------------------------------------------------------------------
  // Synchronisers
  // ---------------------------------------------------------------------------

  // pg is sampled only while the synchronised en is high, so that a pg left
  // high in power-down can't hold the clock open. Ready waits for ss_run,
  // three clocks later, so pg_s is settled by then.
  logic [1:0] en_sync;
  logic [1:0] pg_sync;
  logic       en_s;
  logic       pg_s;

  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) begin
      en_sync <= '0;
      pg_sync <= '0;
    end else begin
      en_sync <= {en_sync[0], en};
      pg_sync <= en_s ? {pg_sync[0], pg} : 2'b00;
    end

  assign en_s = en_sync[1];
  assign pg_s = pg_sync[1];

  // ---------------------------------------------------------------------------
  // Enable chain
  // ---------------------------------------------------------------------------

  // Every enable comes straight from a flop, so none of them can glitch.
  always_ff @(posedge gclk or negedge rst_n)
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

  // ---------------------------------------------------------------------------
  // Ready and timeout
  // ---------------------------------------------------------------------------

  // One counter times the wake-up while ready is low and counts pg low while
  // ready is high. The wake-up count starts with en_amp, one clock after
  // en_bias, so that 62 is reached on the 64th clock after en_bias. The pg-low
  // count starts from 32, so that ready drops when the count is full. A
  // full count is never incremented, so it parks there after ready drops and
  // a regulator that has been ready never times out. Each extra cell counts
  // in the power-down current, so the comparisons are kept to these two.
  localparam logic [5:0] WAKE_LAST  = 6'(TIMEOUT_CLOCKS - 2);
  localparam logic [5:0] DROP_START = 6'(64 - DROP_CLOCKS);
  localparam logic [1:0] HIGH_LAST  = 2'(READY_CLOCKS - 1);

  logic [5:0] count;
  logic [1:0] high_count;
  logic       count_full;

  assign count_full = &count;

  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) begin
      count      <= '0;
      high_count <= '0;
      ready      <= 1'b0;
      timeout    <= 1'b0;
    end else if (!en_s) begin
      count      <= '0;
      high_count <= '0;
      ready      <= 1'b0;
      timeout    <= 1'b0;
    end else begin
      if (!ss_run || !pg_s)
        high_count <= '0;
      else if (high_count != HIGH_LAST)
        high_count <= high_count + 1'b1;

      if (!ready && count == WAKE_LAST)
        timeout <= 1'b1;

      if (!ready && ss_run && pg_s && high_count == HIGH_LAST) begin
        ready <= 1'b1;
        count <= DROP_START;
      end else if (ready && pg_s)
        count <= DROP_START;
      else if (ready && count_full)
        ready <= 1'b0;
      else if ((ready || en_amp) && !count_full)
        count <= count + 1'b1;
    end

  // ---------------------------------------------------------------------------
  // Busy
  // ---------------------------------------------------------------------------

  // Every flop behind the synchroniser can only be set at a clock where en_s
  // is high, which sets en_bias too, and all of them clear at the clock where
  // en_bias clears. So en_bias stands for them, and the gate's enable needs
  // no wide OR, whose cells would leak in power-down.
  assign busy = |{en_sync, en_bias};

endmodule
