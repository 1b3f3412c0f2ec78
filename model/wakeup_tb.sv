// =============================================================================
// wakeup_tb.sv    Model wake-up with the sequencer, as benches/wakeup.sp
// =============================================================================

`timescale 1ns / 1ps

module wakeup_tb;

  // ---------------------------------------------------------------------------
  // Stimulus
  // ---------------------------------------------------------------------------

  // The SPICE fixture's edges take 1 or 2 ns, so each one is placed at its
  // half-swing point. +t_en moves enable against the clock for the phase
  // record, +t_off drops it again, and +load_r and +load_v change the load.
  real  vdd;
  real  vlogic_level;
  real  t_en_ns;
  real  t_off_ns;
  real  t_stop_ns;
  real  load_r;
  real  load_v;
  real  t_ramp_ns;

  real  vin;
  real  vlogic;
  real  vref;
  real  ibias;
  logic clk;
  logic rst_n;
  logic en;

  logic en_bias;
  logic en_amp;
  logic en_pass;
  logic ss_run;
  logic ready;
  logic timeout;
  real  vout;
  logic pg;

  string out_path;
  integer out_file;
  real    t_sample_ns;

  initial begin
    if (!$value$plusargs("vdd=%f", vdd))            vdd = 2.5;
    if (!$value$plusargs("vlogic=%f", vlogic_level)) vlogic_level = 1.2;
    if (!$value$plusargs("t_en=%f", t_en_ns))        t_en_ns = 3030.0;
    if (!$value$plusargs("t_off=%f", t_off_ns))      t_off_ns = 0.0;
    if (!$value$plusargs("t_stop=%f", t_stop_ns))    t_stop_ns = 13000.0;
    if (!$value$plusargs("load_r=%f", load_r))       load_r = 240.0;
    if (!$value$plusargs("load_v=%f", load_v))       load_v = 0.0;
    if (!$value$plusargs("sample=%f", t_sample_ns))  t_sample_ns = 2.0;
    if (!$value$plusargs("out=%s", out_path))        out_path = "model_wakeup.dat";
    t_ramp_ns = 1000.0;
  end

  // supplies, reference and bias ramp up over the first microsecond
  always #(10.0) begin
    real share;
    share  = ($realtime >= t_ramp_ns) ? 1.0 : $realtime / t_ramp_ns;
    vin    = vdd * share;
    vlogic = vlogic_level * share;
    vref   = 0.6 * share;
    ibias  = 1e-6;
  end

  initial begin
    vin = 0.0;
    vlogic = 0.0;
    vref = 0.0;
    ibias = 1e-6;
  end

  // 10 MHz clock from 50 ns
  initial begin
    clk = 1'b0;
    #(50.5);
    forever begin
      clk = 1'b1;
      #(50.0);
      clk = 1'b0;
      #(50.0);
    end
  end

  initial begin
    rst_n = 1'b0;
    en    = 1'b0;
    #(1501.0) rst_n = 1'b1;
  end

  initial begin
    #(1.0);
    #(t_en_ns) en = 1'b1;
    if (t_off_ns > t_en_ns) begin
      #(t_off_ns - t_en_ns) en = 1'b0;
    end
  end

  // ---------------------------------------------------------------------------
  // Sequencer and model
  // ---------------------------------------------------------------------------

  licora_seq seq (
    .clk, .rst_n, .en, .pg,
    .en_bias, .en_amp, .en_pass, .ss_run, .ready, .timeout
  );

  licora_model dut (
    .vin, .vlogic, .vref, .ibias,
    .en_bias, .en_amp, .en_pass, .ss_run,
    .load_r, .load_v,
    .vout, .pg
  );

  // ---------------------------------------------------------------------------
  // Waveform table, named as the SPICE bench's wrdata columns
  // ---------------------------------------------------------------------------

  function automatic real level(input logic bit_value);
    return (bit_value === 1'b1) ? vlogic : 0.0;
  endfunction

  initial begin
    out_file = $fopen(out_path, "w");
    if (out_file == 0) begin
      $display("wakeup_tb: cannot write %s", out_path);
      $finish;
    end
    $fwrite(out_file, "time v(vout) v(en) v(vlogic) v(en_bias) v(ss_run) v(pg) v(ready) v(timeout)");
    $fwrite(out_file, " v(xdut.xcore.vref_ss) v(xdut.xcore.nbias) v(xdut.xcore.gate)\n");
    forever begin
      #(t_sample_ns);
      $fwrite(out_file, "%.6e %.9e %.6e %.6e %.6e %.6e %.6e %.6e %.6e %.9e %.6e %.6e\n",
              $realtime * 1e-9, vout, level(en), vlogic, level(en_bias), level(ss_run),
              level(pg), level(ready), level(timeout), dut.vref_ss, dut.nbias, dut.gate);
    end
  end

  initial begin
    #(1.0);
    #(t_stop_ns - 1.0);
    $fclose(out_file);
    $display("wakeup_tb: done at %.1f ns", $realtime);
    $finish;
  end

endmodule
