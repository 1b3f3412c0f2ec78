// =============================================================================
// licora_model.sv    Real-number model of the Licora regulator
// =============================================================================

`timescale 1ns / 1ps

// -----------------------------------------------------------------------------
// Shared step
// -----------------------------------------------------------------------------

// Every block advances on the same tick. Outputs between blocks are written
// with nonblocking assignments, so each block reads the others' previous step
// in Icarus and Verilator alike. The plusargs' defaults are the typical fit.
/* verilator lint_off DECLFILENAME */
package licora_model_pkg;
  localparam real STEP_NS = 1.0;
  localparam real STEP_S  = STEP_NS * 1e-9;

  function automatic real plusarg_real(input string name, input real fallback);
    real value;
    if ($value$plusargs({name, "=%f"}, value))
      return value;
    return fallback;
  endfunction
endpackage
/* verilator lint_on DECLFILENAME */

// -----------------------------------------------------------------------------
// Shifter: VLOGIC enable to the VIN domain
// -----------------------------------------------------------------------------

module licora_shifter (
  input  logic tick,
  input  logic in,
  input  real  vlogic,
  input  real  vin,
  output logic on
);
  import licora_model_pkg::*;

  real  delay_rise_s;
  real  delay_fall_s;
  real  changed_s;
  logic present;
  logic seen;

  initial begin
    delay_rise_s = plusarg_real("t_shift_rise", 2.26e-9);
    delay_fall_s = plusarg_real("t_shift_fall", 2.36e-9);
    changed_s    = 0.0;
    seen         = 1'b0;
    on           = 1'b0;
  end

  // Without VLOGIC both input devices are off and the latch powers up off.
  assign present = (vlogic > 0.6) && (vin > 1.0);

  always @(tick) begin
    real now_s;
    now_s = $realtime * 1e-9;

    if ((in === 1'b1) != seen) begin
      seen      = (in === 1'b1);
      changed_s = now_s;
    end

    if (!present)
      on <= 1'b0;
    else if (seen && !on && now_s - changed_s >= delay_rise_s)
      on <= 1'b1;
    else if (!seen && on && now_s - changed_s >= delay_fall_s)
      on <= 1'b0;
  end
endmodule

// -----------------------------------------------------------------------------
// Bias: nbias settles after bias_on
// -----------------------------------------------------------------------------

module licora_bias (
  input  logic tick,
  input  logic bias_on,
  input  real  ibias,
  output real  nbias,
  output logic settled
);
  import licora_model_pkg::*;

  real settle_s;
  real level_v;
  real started_s;

  initial begin
    settle_s  = plusarg_real("t_bias", 0.342e-6);
    level_v   = plusarg_real("v_nbias", 0.782);
    started_s = 0.0;
    nbias     = 0.0;
    settled   = 1'b0;
  end

  // nbias reaches 2 % of its level after settle_s, so its time constant is
  // settle_s / ln 50.
  always @(tick) begin
    real now_s;
    real tau_s;
    now_s = $realtime * 1e-9;
    tau_s = settle_s / $ln(50.0);

    if (!bias_on || ibias <= 0.0) begin
      started_s = now_s;
      nbias   <= 0.0;
      settled <= 1'b0;
    end else begin
      nbias   <= level_v * (1.0 - $exp(-(now_s - started_s) / tau_s));
      settled <= (now_s - started_s >= settle_s);
    end
  end
endmodule

// -----------------------------------------------------------------------------
// Divider: ladder, output discharge and soft-start
// -----------------------------------------------------------------------------

module licora_divider (
  input  logic tick,
  input  real  vref,
  input  real  vout,
  input  logic ss_on,
  input  logic pass_on,
  output real  vref_ss,
  output real  fb,
  output real  tap_lo,
  output real  tap_hi,
  output real  g_ladder,
  output real  g_discharge
);
  import licora_model_pkg::*;

  real tau_ss_s;
  real ratio;
  real ratio_lo;
  real ratio_hi;
  real r_ladder;
  real r_discharge;
  real state_v;

  initial begin
    tau_ss_s    = plusarg_real("tau_ss", 0.488e-6);
    ratio       = plusarg_real("ladder", 0.5);
    ratio_lo    = 25.0 / 48.0;
    ratio_hi    = 25.0 / 52.0;
    r_ladder    = 400e3;
    r_discharge = plusarg_real("r_discharge", 580.0);
    state_v     = 0.0;
    vref_ss     = 0.0;
    g_ladder    = 1.0 / r_ladder;
    g_discharge = 0.0;
  end

  always @(tick) begin
    if (ss_on)
      state_v = vref + (state_v - vref) * $exp(-STEP_S / tau_ss_s);
    else
      state_v = 0.0;

    vref_ss     <= state_v;
    fb          <= ratio * vout;
    tap_lo      <= ratio_lo * vout;
    tap_hi      <= ratio_hi * vout;
    g_ladder    <= 1.0 / r_ladder;
    g_discharge <= pass_on ? 0.0 : 1.0 / r_discharge;
  end
endmodule

// -----------------------------------------------------------------------------
// Current limit: output current clamped at ilim
// -----------------------------------------------------------------------------

module licora_ilimit (
  input  logic tick,
  input  logic amp_on,
  input  real  i_pass,
  output real  i_max,
  output logic boost_cut
);
  import licora_model_pkg::*;

  real ilim_a;

  initial begin
    ilim_a    = plusarg_real("ilim", 26.9e-3);
    i_max     = ilim_a;
    boost_cut = 1'b0;
  end

  // The clamp is held off while the amplifier is off, but the pass is then
  // off too, so the bound stays.
  always @(tick) begin
    i_max     <= ilim_a;
    boost_cut <= amp_on && (i_pass >= 0.999 * ilim_a);
  end
endmodule

// -----------------------------------------------------------------------------
// Amplifier and pass: first-order loop, boosted gate, output node
// -----------------------------------------------------------------------------

// The loop is closed around the output node, which this block solves. In
// regulation VOUT follows VREF_SS / ladder with a single pole at the
// crossover fc, so the pass supplies the load and ladder currents and what
// the output capacitor needs to move. Where that current lies outside zero
// and the limit, the bound is held over the step and the node is solved
// exactly for it, so a 1 Ohm load stays stable at any step.
module licora_ea_pass (
  input  logic tick,
  input  real  vin,
  input  real  vref_ss,
  input  real  fb,
  input  logic amp_on,
  input  logic pass_on,
  input  logic bias_settled,
  input  logic boost_cut,
  input  real  i_max,
  input  real  g_ladder,
  input  real  g_discharge,
  input  real  load_r,
  input  real  load_v,
  output real  gate,
  output real  i_pass,
  output real  vout
);
  import licora_model_pkg::*;

  real fc_hz;
  real i_boost_a;
  real c_miller_f;
  real t_travel_s;
  real v_detect;
  real v_full;
  real v_on;
  real ratio;
  real c_out_f;
  real t_rc_s;
  real v_rc;
  real tau_rc_s;
  real t_amp;
  real travel;
  real v_state;

  initial begin
    fc_hz      = plusarg_real("fc", 0.352e6);
    i_boost_a  = plusarg_real("i_boost", 159e-6);
    c_miller_f = plusarg_real("c_miller", 10.2e-12);
    t_travel_s = plusarg_real("t_travel", 0.306e-6);
    v_detect   = plusarg_real("v_detect", 0.119);
    v_full     = plusarg_real("v_full", 0.167);
    v_on       = plusarg_real("v_on", 0.640);
    ratio      = plusarg_real("ladder", 0.5);
    c_out_f    = plusarg_real("c_out", 302e-12);
    t_rc_s     = plusarg_real("t_rc", 1.34e-6);
    v_rc       = plusarg_real("v_rc", 0.0512);
    tau_rc_s   = plusarg_real("tau_rc", 0.671e-6);
    t_amp      = 0.0;
    travel     = 0.0;
    v_state    = 0.0;
    gate       = 0.0;
    i_pass     = 0.0;
    vout       = 0.0;
  end

  always @(tick) begin
    real g_load;
    real i_source;
    real g_total;
    real v_set;
    real omega;
    real slew;
    real rc_rate;
    real v_next;
    real current;
    real error;
    real share;
    logic active;
    logic conducting;
    logic solved;

    // load as a Thevenin pair, with the ladder and the discharge switch
    g_load   = (load_r > 0.0) ? 1.0 / load_r : 0.0;
    i_source = load_v * g_load;
    g_total  = g_load + g_ladder + g_discharge;

    // Gate travel from VIN to conduction, which takes t_travel once the
    // error passes the boost threshold. The boost's share grows from
    // v_detect to v_full of error.
    active = amp_on && pass_on && bias_settled;
    error  = vref_ss - fb;
    share  = (error - v_detect) / (v_full - v_detect);
    if (share < 0.0 || boost_cut)
      share = 0.0;
    else if (share > 1.0)
      share = 1.0;
    if (!pass_on)
      travel = 0.0;
    else if (active && error > v_detect)
      travel = travel + STEP_S / t_travel_s;
    if (travel > 1.0)
      travel = 1.0;
    conducting = active && travel >= 1.0 && vin > v_state;

    // Ripple-cancellation stage. Its input, drained until amp_on, peaks
    // t_rc later and then falls by v_rc with tau_rc as the stage's bias
    // settles. The stage reads that fall as a falling VIN and pulls Cs times
    // its rate from the gate, and with k Cs equal to the gate's capacitance
    // the loop answers with an offset of the rate over its crossover.
    t_amp   = amp_on ? t_amp + STEP_S : 0.0;
    rc_rate = 0.0;
    if (amp_on && t_amp >= t_rc_s)
      rc_rate = -(v_rc / tau_rc_s) * $exp(-(t_amp - t_rc_s) / tau_rc_s);

    // First-order loop with its pole at fc. While the error lies beyond the
    // boost threshold, the boost adds its slew over the Miller capacitance.
    omega   = 2.0 * 3.141592653589793 * fc_hz;
    v_set   = vref_ss / ratio - rc_rate / omega;
    slew    = share * i_boost_a / c_miller_f;
    current = 0.0;
    solved  = 1'b0;
    if (conducting) begin
      v_next  = v_set + (v_state - v_set) * $exp(-omega * STEP_S) + slew * STEP_S;
      current = c_out_f * (v_next - v_state) / STEP_S + g_total * 0.5 * (v_state + v_next) - i_source;
      if (current >= 0.0 && current <= i_max) begin
        v_state = v_next;
        solved  = 1'b1;
      end else if (current > i_max) begin
        current = i_max;
      end else begin
        current = 0.0;
      end
    end

    // output node for a constant current over the step
    if (!solved) begin
      real v_final;
      v_final = (current + i_source) / g_total;
      v_state = v_final + (v_state - v_final) * $exp(-STEP_S * g_total / c_out_f);
    end

    gate   <= vin - travel * v_on;
    i_pass <= current;
    vout   <= v_state;
  end
endmodule

// -----------------------------------------------------------------------------
// Window: power-good thresholds with hysteresis and delay
// -----------------------------------------------------------------------------

module licora_window (
  input  logic tick,
  input  real  vref,
  input  real  tap_lo,
  input  real  tap_hi,
  input  logic amp_on,
  input  real  vlogic,
  output logic pg
);
  import licora_model_pkg::*;

  real  lo_assert_v;
  real  lo_release_v;
  real  hi_assert_v;
  real  hi_release_v;
  real  delay_rise_s;
  real  delay_fall_s;
  logic ok_lo;
  logic ok_hi;
  logic seen;
  real  changed_s;

  initial begin
    lo_assert_v  = plusarg_real("pg_lo_on", 0.0039);
    lo_release_v = plusarg_real("pg_lo_off", -0.0079);
    hi_assert_v  = plusarg_real("pg_hi_on", -0.0059);
    hi_release_v = plusarg_real("pg_hi_off", 0.0076);
    delay_rise_s = plusarg_real("t_pg_rise", 0.636e-6);
    delay_fall_s = plusarg_real("t_pg_fall", 0.405e-6);
    ok_lo        = 1'b0;
    ok_hi        = 1'b0;
    seen         = 1'b0;
    changed_s    = 0.0;
    pg           = 1'b0;
  end

  // Thresholds are offsets of each tap from VREF. The lower comparator is ok
  // while tap_lo lies above VREF, the upper one while tap_hi lies below.
  always @(tick) begin
    real  now_s;
    logic raw;
    now_s = $realtime * 1e-9;

    if (!amp_on) begin
      ok_lo = 1'b0;
      ok_hi = 1'b0;
    end else begin
      if (!ok_lo && tap_lo - vref > lo_assert_v)
        ok_lo = 1'b1;
      else if (ok_lo && tap_lo - vref < lo_release_v)
        ok_lo = 1'b0;
      if (!ok_hi && tap_hi - vref < hi_assert_v)
        ok_hi = 1'b1;
      else if (ok_hi && tap_hi - vref > hi_release_v)
        ok_hi = 1'b0;
    end

    raw = ok_lo && ok_hi && amp_on;
    if (raw != seen) begin
      seen      = raw;
      changed_s = now_s;
    end

    if (vlogic < 0.6)
      pg <= 1'b0;
    else if (seen && !pg && now_s - changed_s >= delay_rise_s)
      pg <= 1'b1;
    else if (!seen && pg && now_s - changed_s >= delay_fall_s)
      pg <= 1'b0;
  end
endmodule

// -----------------------------------------------------------------------------
// Top: the SPICE top's ports with the load as a Thevenin pair
// -----------------------------------------------------------------------------

module licora_model (
  input  real  vin,      // V
  input  real  vlogic,   // V
  input  real  vref,     // V
  input  real  ibias,    // A
  input  logic en_bias,
  input  logic en_amp,
  input  logic en_pass,
  input  logic ss_run,
  input  real  load_r,   // load resistance from vout to load_v, Ohm
  input  real  load_v,   // V (0 for a resistive load, 0.6 for the short)
  output real  vout,
  output logic pg
);
  import licora_model_pkg::*;

  logic tick;
  initial tick = 1'b0;
  always #(STEP_NS) tick = ~tick;

  logic bias_on;
  logic amp_on;
  logic pass_on;
  logic ss_on;
  logic bias_settled;
  logic boost_cut;
  real  vref_ss;
  real  fb;
  real  tap_lo;
  real  tap_hi;
  real  g_ladder;
  real  g_discharge;
  real  i_max;
  real  i_pass;

  // probed by the testbenches only
  /* verilator lint_off UNUSEDSIGNAL */
  real  gate;
  real  nbias;
  /* verilator lint_on UNUSEDSIGNAL */

  // enable shifters
  licora_shifter shift_bias (.tick, .in(en_bias), .vlogic, .vin, .on(bias_on));
  licora_shifter shift_amp  (.tick, .in(en_amp),  .vlogic, .vin, .on(amp_on));
  licora_shifter shift_pass (.tick, .in(en_pass), .vlogic, .vin, .on(pass_on));
  licora_shifter shift_ss   (.tick, .in(ss_run),  .vlogic, .vin, .on(ss_on));

  // regulation loop
  licora_bias bias (.tick, .bias_on, .ibias, .nbias, .settled(bias_settled));

  licora_divider divider (.tick, .vref, .vout, .ss_on, .pass_on, .vref_ss, .fb,
                          .tap_lo, .tap_hi, .g_ladder, .g_discharge);

  licora_ilimit ilimit (.tick, .amp_on, .i_pass, .i_max, .boost_cut);

  licora_ea_pass ea_pass (.tick, .vin, .vref_ss, .fb, .amp_on, .pass_on, .bias_settled,
                          .boost_cut, .i_max, .g_ladder, .g_discharge, .load_r, .load_v,
                          .gate, .i_pass, .vout);

  licora_window window (.tick, .vref, .tap_lo, .tap_hi, .amp_on, .vlogic, .pg);

endmodule
