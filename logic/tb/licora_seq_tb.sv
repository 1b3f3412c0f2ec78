// =============================================================================
// licora_seq_tb.sv    Self-checking sequencer testbench around the model
// =============================================================================

`timescale 1ns / 1ps

module licora_seq_tb;

  // ---------------------------------------------------------------------------
  // Supplies, load and clock
  // ---------------------------------------------------------------------------

  localparam real PERIOD = 100.0;

  real vin    = 2.5;
  real vlogic = 1.2;
  real vref   = 0.6;
  real ibias  = 1.0e-6;
  real load_r = 240.0;
  real load_v = 0.0;
  real vout;

  logic clk   = 1'b0;
  logic rst_n = 1'b1;
  logic en    = 1'b0;
  logic pg;

  // The clock edges sit 23.3 ns off the whole nanoseconds, so that pg from
  // the model never changes in the same time step as a clock edge.
  initial begin
    #23.3;
    forever begin
      clk = 1'b1;
      #(PERIOD / 2);
      clk = 1'b0;
      #(PERIOD / 2);
    end
  end

  // ---------------------------------------------------------------------------
  // Sequencer and model
  // ---------------------------------------------------------------------------

  logic [5:0] outputs;
  logic       en_bias, en_amp, en_pass, ss_run, ready, timeout;

  licora_seq_pins dut (
    .pins_in  ({pg, en, rst_n, clk}),
    .pins_out (outputs)
  );

  assign {timeout, ready, ss_run, en_pass, en_amp, en_bias} = outputs;

  licora_model model (
    .vin     (vin),
    .vlogic  (vlogic),
    .vref    (vref),
    .ibias   (ibias),
    .en_bias (en_bias),
    .en_amp  (en_amp),
    .en_pass (en_pass),
    .ss_run  (ss_run),
    .load_r  (load_r),
    .load_v  (load_v),
    .vout    (vout),
    .pg      (pg)
  );

  // ---------------------------------------------------------------------------
  // Expected outputs
  // ---------------------------------------------------------------------------

  // Every expected output is counted in clocks from the bench's own
  // synchronised en and pg, two flops each like the sequencer's.
  logic [1:0] sync_en, sync_pg;
  logic       en_s, pg_s;
  logic       want_bias, want_amp, want_pass, want_ss, want_ready, want_timeout;
  logic       ready_seen;
  int         pg_high_clocks, pg_low_clocks, bias_clocks;
  int         cycle, en_rise_cycle, pg_change_cycle;

  assign en_s = sync_en[1];
  assign pg_s = sync_pg[1];

  // The sequencer's synchroniser sees a clock gated by en, so en rising while
  // clk is high is taken at once, and en falling while clk is high, before the
  // gate is held open, can give it one more edge. The bench's synchroniser is
  // clocked through an AND gate held open by its own flops in the same way, so
  // that it takes en at the same edges.
  logic gated_clk, held_open;

  assign gated_clk = clk & (en | held_open);

  always @(negedge gated_clk or negedge rst_n)
    if (!rst_n)
      held_open <= 1'b0;
    else
      held_open <= |{sync_en, want_bias};

  always @(posedge gated_clk or negedge rst_n)
    if (!rst_n)
      sync_en <= '0;
    else
      sync_en <= {sync_en[0], en};

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sync_pg        <= '0;
      want_bias      <= 1'b0;
      want_amp       <= 1'b0;
      want_pass      <= 1'b0;
      want_ss        <= 1'b0;
      want_ready     <= 1'b0;
      want_timeout   <= 1'b0;
      ready_seen     <= 1'b0;
      pg_high_clocks <= 0;
      pg_low_clocks  <= 0;
      bias_clocks    <= 0;
    end else begin
      sync_pg <= {sync_pg[0], pg};

      if (!en_s) begin
        want_bias      <= 1'b0;
        want_amp       <= 1'b0;
        want_pass      <= 1'b0;
        want_ss        <= 1'b0;
        want_ready     <= 1'b0;
        want_timeout   <= 1'b0;
        ready_seen     <= 1'b0;
        pg_high_clocks <= 0;
        pg_low_clocks  <= 0;
        bias_clocks    <= 0;
      end else begin
        want_bias <= 1'b1;
        want_amp  <= want_bias;
        want_pass <= want_amp;
        want_ss   <= want_pass;

        pg_high_clocks <= (want_ss && pg_s) ? pg_high_clocks + 1 : 0;
        pg_low_clocks  <= pg_s ? 0 : pg_low_clocks + 1;
        if (want_bias)
          bias_clocks <= bias_clocks + 1;

        // ready on the fourth clock of pg with ss_run, dropped on the 32nd of pg low
        if (!want_ready && want_ss && pg_s && pg_high_clocks == 3) begin
          want_ready <= 1'b1;
          ready_seen <= 1'b1;
        end else if (want_ready && !pg_s && pg_low_clocks == 31) begin
          want_ready <= 1'b0;
        end

        // timeout 64 clocks after en_bias unless ready has come since en rose
        if (!ready_seen && !want_ready && want_bias && bias_clocks == 63)
          want_timeout <= 1'b1;
      end
    end
  end

  always @(posedge clk) begin
    cycle <= cycle + 1;
    if (sync_en[0] && !en_s)
      en_rise_cycle <= cycle + 1;
    if (sync_pg[0] != pg_s)
      pg_change_cycle <= cycle + 1;
  end

  initial begin
    cycle           = 0;
    en_rise_cycle   = 0;
    pg_change_cycle = 0;
  end

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------

  int         failures = 0;
  logic       checking = 1'b0;
  logic [5:0] expected;
  logic [5:0] missed   = '0;

  assign expected = {want_timeout, want_ready, want_ss, want_pass, want_amp, want_bias};

  function automatic string output_name(input int index);
    case (index)
      0:       return "en_bias";
      1:       return "en_amp";
      2:       return "en_pass";
      3:       return "ss_run";
      4:       return "ready";
      default: return "timeout";
    endcase
  endfunction

  // Outputs change on the rising edge, so they are compared on the falling one.
  always @(negedge clk) begin
    if (checking) begin
      for (int i = 0; i < 6; i++) begin
        if (outputs[i] !== expected[i]) begin
          if (!missed[i])
            $display("  %0.1f ns: %s is %b, expected %b (clock %0d after the synchronised en rose, %0d after the synchronised pg changed)",
                     $realtime, output_name(i), outputs[i], expected[i],
                     cycle - en_rise_cycle, cycle - pg_change_cycle);
          missed[i] = 1'b1;
        end
      end
    end
  end

  // Events seen on the outputs in the current step
  logic bias_rose, ready_fell, timeout_rose;
  int   longest_pg_low;

  always @(negedge clk)
    if (pg_low_clocks > longest_pg_low)
      longest_pg_low = pg_low_clocks;

  always @(negedge ready)   ready_fell   = 1'b1;
  always @(posedge timeout) timeout_rose = 1'b1;
  always @(posedge en_bias) bias_rose    = 1'b1;

  task automatic clear_events();
    ready_fell     = 1'b0;
    timeout_rose   = 1'b0;
    bias_rose      = 1'b0;
    longest_pg_low = 0;
  endtask

  task automatic check(input logic condition, input string what);
    if (condition !== 1'b1) begin
      failures++;
      $display("  FAIL: %s", what);
    end
  endtask

  // Inside the sequencer, every flop behind the synchroniser must be cleared
  // from the second clock with the synchronised en low, busy must be high
  // exactly while any flop is set and busy_held must follow it at every
  // falling edge, or the clock gate would stop a logic that has not cleared.
  // Once it has cleared with en low, gclk must hold still. Names follow
  // logic/licora_seq.sv.
  logic inner_set, inner_missed = 1'b0, busy_missed = 1'b0, gate_missed = 1'b0;
  int   en_low_clocks = 0;

  assign inner_set = |{dut.seq.pg_sync, dut.seq.en_bias, dut.seq.en_amp, dut.seq.en_pass,
                       dut.seq.ss_run, dut.seq.count, dut.seq.high_count, dut.seq.ready,
                       dut.seq.timeout};

  always @(negedge clk) begin
    en_low_clocks = dut.seq.en_s ? 0 : en_low_clocks + 1;
    if (checking && rst_n) begin
      if (en_low_clocks >= 2 && inner_set !== 1'b0) begin
        if (!inner_missed)
          $display("  %0.1f ns: a flop behind the synchroniser is set with the synchronised en low", $realtime);
        inner_missed = 1'b1;
      end
      if (dut.seq.busy !== (inner_set | (|dut.seq.en_sync))) begin
        if (!busy_missed)
          $display("  %0.1f ns: busy is %b while the flops are %s", $realtime, dut.seq.busy,
                   inner_set | (|dut.seq.en_sync) ? "not cleared" : "cleared");
        busy_missed = 1'b1;
      end
    end
  end

  // busy_held is read 1 ns after the falling edge that takes it
  always @(negedge clk) begin
    #1;
    if (checking && rst_n && dut.seq.busy_held !== dut.seq.busy) begin
      if (!busy_missed)
        $display("  %0.1f ns: busy_held is %b after a falling edge, busy is %b", $realtime,
                 dut.seq.busy_held, dut.seq.busy);
      busy_missed = 1'b1;
    end
  end

  always @(dut.seq.gclk) begin
    if (checking && rst_n && !en && !dut.seq.busy_held && !(inner_set | (|dut.seq.en_sync))) begin
      if (!gate_missed)
        $display("  %0.1f ns: gclk moved to %b with en low and every flop cleared", $realtime, dut.seq.gclk);
      gate_missed = 1'b1;
    end
  end

  // Each output that differed from its expected value counts once a step
  task automatic finish_step(input string name);
    int count;
    count = 0;
    for (int i = 0; i < 6; i++)
      if (missed[i])
        count++;
    count += int'(inner_missed) + int'(busy_missed) + int'(gate_missed);
    failures += count;
    missed       = '0;
    inner_missed = 1'b0;
    busy_missed  = 1'b0;
    gate_missed  = 1'b0;
    if (count == 0)
      $display("%-52s timing as expected", name);
    else
      $display("%-52s TIMING FAILED", name);
  endtask

  // ---------------------------------------------------------------------------
  // Stimulus helpers
  // ---------------------------------------------------------------------------

  task automatic wait_clocks(input int count);
    repeat (count) @(negedge clk);
  endtask

  // en and rst_n change 20 ns into the low half of the clock
  task automatic set_en(input logic value);
    @(negedge clk);
    #20;
    en = value;
  endtask

  task automatic wait_ready(input int limit, output int clocks);
    clocks = 0;
    while (!ready && clocks < limit) begin
      @(negedge clk);
      clocks++;
    end
  endtask

  // Load current ramps in ten steps over 1 us, as in the fast load bench
  task automatic ramp_load(input real from_amps, input real to_amps);
    for (int i = 1; i <= 10; i++) begin
      load_r = 1.2 / (from_amps + (to_amps - from_amps) * i / 10.0);
      #100;
    end
  endtask

  task automatic power_down();
    set_en(1'b0);
    wait_clocks(4);
    check(outputs === 6'b0, "every output low four clocks after en fell");
    wait_clocks(60);
  endtask

  // ---------------------------------------------------------------------------
  // Wake-up at every load
  // ---------------------------------------------------------------------------

  task automatic wake_up(input real amps, input string name, input logic stay_on);
    int clocks;
    load_r = 1.2 / amps;
    load_v = 0.0;
    wait_clocks(4);
    clear_events();
    set_en(1'b1);
    wait_ready(80, clocks);
    $display("  ready %0d clocks after en rose", clocks);
    check(ready === 1'b1, $sformatf("ready after a wake-up into %s", name));
    wait_clocks(20);
    check(!timeout_rose, $sformatf("no timeout on a wake-up into %s", name));
    if (!stay_on)
      power_down();
    finish_step($sformatf("wake-up into %s", name));
  endtask

  // ---------------------------------------------------------------------------
  // Short en pulses at several phases of the clock
  // ---------------------------------------------------------------------------

  // Offsets from a rising edge and widths, none ending on a clock edge
  real offsets [6] = '{3.1, 26.7, 48.3, 61.9, 88.5, 97.3};
  real widths  [5] = '{0.2, 6.6, 31.3, 74.1, 97.7};

  task automatic pulses_while_off();
    int caught, ignored;
    caught  = 0;
    ignored = 0;
    foreach (offsets[i]) begin
      foreach (widths[j]) begin
        clear_events();
        @(posedge clk);
        #(offsets[i]);
        en = 1'b1;
        #(widths[j]);
        en = 1'b0;
        wait_clocks(12);
        check(outputs === 6'b0, $sformatf("every output low after a %0.1f ns pulse at %0.1f ns", widths[j], offsets[i]));
        if (bias_rose)
          caught++;
        else
          ignored++;
        wait_clocks(30);
      end
    end
    $display("  en pulses while off: %0d ran a sequence, %0d changed nothing", caught, ignored);
    check(caught > 0 && ignored > 0, "pulses both caught and missed by the synchroniser");
    finish_step("en pulses shorter than a clock, regulator off");
  endtask

  task automatic dips_in_regulation();
    int caught, ignored, clocks;
    real dip_offsets [4] = '{3.1, 48.3, 61.9, 97.3};
    real dip_widths  [3] = '{0.2, 31.3, 74.1};
    caught  = 0;
    ignored = 0;
    foreach (dip_offsets[i]) begin
      foreach (dip_widths[j]) begin
        clear_events();
        @(posedge clk);
        #(dip_offsets[i]);
        en = 1'b0;
        #(dip_widths[j]);
        en = 1'b1;
        wait_clocks(8);
        if (ready_fell) begin
          caught++;
          wait_ready(80, clocks);
          check(ready === 1'b1, $sformatf("ready back after a %0.1f ns dip at %0.1f ns", dip_widths[j], dip_offsets[i]));
        end else begin
          ignored++;
          check(outputs === 6'b011111, $sformatf("outputs held through a %0.1f ns dip at %0.1f ns", dip_widths[j], dip_offsets[i]));
        end
        wait_clocks(10);
      end
    end
    $display("  en dips in regulation: %0d ended the sequence, %0d changed nothing", caught, ignored);
    check(caught > 0 && ignored > 0, "dips both caught and missed by the synchroniser");
    finish_step("en dips shorter than a clock, in regulation");
  endtask

  // ---------------------------------------------------------------------------
  // Steps
  // ---------------------------------------------------------------------------

  initial begin
    int clocks;

    // reset with en low
    #5;
    rst_n = 1'b0;
    #1;
    check(outputs === 6'b0, "every output low once rst_n falls");
    wait_clocks(3);
    @(negedge clk);
    #20;
    rst_n    = 1'b1;
    checking = 1'b1;
    wait_clocks(5);
    finish_step("reset released with en low");

    // wake-up over the island's range
    wake_up(0.1e-3, "0.1 mA", 1'b0);
    wake_up(10.0e-3, "10 mA", 1'b0);
    wake_up(5.0e-3, "5 mA (240 Ohm)", 1'b1);

    // load steps inside the range
    clear_events();
    ramp_load(5.0e-3, 10.0e-3);
    wait_clocks(40);
    ramp_load(10.0e-3, 0.1e-3);
    wait_clocks(40);
    ramp_load(0.1e-3, 10.0e-3);
    wait_clocks(40);
    ramp_load(10.0e-3, 5.0e-3);
    wait_clocks(40);
    $display("  synchronised pg low for %0d clocks in a row at most", longest_pg_low);
    check(!ready_fell && ready === 1'b1, "ready held through load steps between 0.1 and 10 mA");
    finish_step("load steps inside the range");

    // A short of 1 us holds pg low for fewer than 32 clocks, so ready stays.
    clear_events();
    load_r = 1.0;
    load_v = 0.6;
    #1000;
    load_r = 240.0;
    load_v = 0.0;
    wait_clocks(40);
    $display("  synchronised pg low for %0d clocks in a row at most", longest_pg_low);
    check(longest_pg_low >= 5 && longest_pg_low < 32, "a 1 us short holds pg low for 5 to 31 clocks");
    check(!ready_fell && ready === 1'b1, "ready held through a 1 us short");
    finish_step("short of 1 us in regulation");

    // short in regulation, then released
    clear_events();
    load_r = 1.0;
    load_v = 0.6;
    wait_clocks(120);
    check(ready_fell && ready === 1'b0, "ready dropped by a short in regulation");
    check(en_pass === 1'b1 && !timeout_rose, "regulator on and no timeout during a short in regulation");
    load_r = 240.0;
    load_v = 0.0;
    wait_ready(80, clocks);
    check(ready === 1'b1, "ready back after the short opened");
    wait_clocks(10);
    finish_step("short to 0.6 V in regulation");

    // en falls
    power_down();
    finish_step("en falls");

    // short present at wake-up
    clear_events();
    load_r = 1.0;
    load_v = 0.6;
    set_en(1'b1);
    wait_clocks(80);
    check(timeout_rose && timeout === 1'b1, "timeout after a wake-up into a short");
    wait_clocks(100);
    check(timeout === 1'b1 && ss_run === 1'b1 && ready === 1'b0, "timeout held with the regulator on");
    power_down();
    load_r = 240.0;
    load_v = 0.0;
    finish_step("short present at wake-up");

    // short pulses on en
    pulses_while_off();
    set_en(1'b1);
    wait_ready(80, clocks);
    wait_clocks(10);
    dips_in_regulation();

    // rst_n in regulation, once in each half of the clock
    for (int i = 0; i < 2; i++) begin
      @(posedge clk);
      #(i == 0 ? 37.0 : 81.0);
      rst_n = 1'b0;
      #1;
      check(outputs === 6'b0, $sformatf("every output low 1 ns after rst_n fell %0s", i == 0 ? "with clk high" : "with clk low"));
      wait_clocks(3);
      @(negedge clk);
      #20;
      rst_n = 1'b1;
      wait_ready(80, clocks);
      check(ready === 1'b1, "ready after rst_n released with en high");
      wait_clocks(10);
    end
    finish_step("rst_n in regulation");

    power_down();
    finish_step("en falls at the end");

    $display("failures = %0d", failures);
    $finish;
  end

  // Watchdog by simulated time
  initial begin
    #5000000;
    $fatal(1, "the testbench did not finish within 5 ms");
  end

endmodule
