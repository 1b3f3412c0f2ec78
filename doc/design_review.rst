.. ==============================================================================
.. design_review.rst    Review findings, fixes and their tests
.. ==============================================================================

Design review
=============

1 Scope
-------

The plan was reviewed before design by readers who had no part in it. They
worked concrete cases through it at the worst corners and recomputed its
budgets. A second review of the plan added cases S1 to S3. After the first
cut met every locked row, review runs of fast events and of crossings of the
corners, and a review of the fast paths and the drawn core, added cases R11 to
R18. A third review of the sequencer's power-down scheme and of the model
added cases R19 to R22. A fourth review, of the plan's section 10 (the
ripple-cancellation stage, the sequencer's power-down and the drawn leaves),
added cases R23 to R27 and one lesser risk. Each finding is listed below with
its severity, the fix and the test or run that covers it.

The status column gives the result of ``signoff run signoff/licora.toml`` at
commit 8e48e04 (``make signoff``), except the model's wake-up figures, which
come from ``signoff sim signoff/licora.toml model`` at commit c3c9edc, with the drawn core extracted (Magic, capacitance only, parallel fingers merged) and
every other block as its schematic (kit device models, estimated wire loads),
and with the routed sequencer in the power-down bench. A status of "open" means that the row is printed as missed or not built and
stands in ``signoff/pending``.

2 Findings
----------

The table below holds one line for each finding.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 22 22 16

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - Wake-up limited by the amplifier's 4 to 5 uA sink on 16 pF of pass gate. 5.8 to 7.7 us at slow_cold, and timeout fires.
     - high
     - Continuous slew boost in the amplifier, cut off by the current limit. Bias lines settle before ss_run.
     - Bench wakeup at every corner, rows wake_time, wake_overshoot and wake_no_timeout. It prints the gate's dead time, the 20 to 80% slope and the settling of vref_ss.
     - Met. 2.73 to 3.47 us, timeout low. Overshoot 7.2 mV at fast_hot and below 0.01 mV elsewhere, since the ripple-cancellation stage's settling lifts VOUT near the end (R23). The boost reaches 40 uA at 56 to 82 mV of error, not at 40 mV. nbias settles 0.28 us after en_bias at typical.
   * - R2
     - Limit settling with the short present at wake-up: 4.6 to 5.0 us, since the gate moves at 5 uA.
     - high
     - The boost moves the gate. A leg of the limit's PMOS diode cuts the boost once the limit acts. Settling is timed from ss_run when the short is present at wake-up.
     - Bench short, short_at_wake 0 and 1 with a 0.1 mA pre-load, rows current_limit, current_limit_mismatch and limit_settling.
     - Met. 26.7 to 27.2 mA at the corners, 24.0 to 28.1 mA in ten samples, settled in 0.29 to 1.50 us. The drawn core alone gives 26.9 to 27.4 mA after extraction.
   * - R3
     - Shifters power up undefined with VLOGIC absent. pass_on high with the amplifier off lets VOUT rise toward 2.8 V.
     - high
     - Keeper, asymmetric latch, a 150 fF lift capacitor and a 216 fF output capacitor in each shifter. A 20 um pass gate pull-up that tracks a 1 us VIN ramp.
     - Bench powerup at fast_hot and slow_cold, VIN ramps of 1 us and 10 ms, three mismatch samples, rows powerup_output and powerup_enables.
     - Met. VOUT 46 mV and enables 49 mV at most. The crossings recorded in ``doc/crossings.rst`` at its commit gave at most 60 mV, and the crossing rows of this run 0.6 mV and 29 mV.
   * - R4
     - The soft-start series switch has 1.0 V of gate drive at slow_cold and 1.6 V, so tau grows to 0.7 to 1.4 us.
     - high
     - Switch W/L 20 at L 0.6 um. Tau budgeted at 0.65 us with the switch and the reference's source counted.
     - Bench softstart at every corner, row softstart_tau. The wakeup bench prints the 2% settling of vref_ss.
     - Met. Tau 0.40 to 0.60 us.
   * - R5
     - An ordinary folded cascode cannot reach 0.45 V at slow_cold and 10 mA, nor VIN - 0.48 V at fast_hot and 0.1 mA.
     - high
     - Sinks in moderate inversion under a low-voltage cascode bias, wide-swing cascode load.
     - Bench regulation at 1.6 and 3.3 V at every corner with 20 samples, rows output_low and output_high. It prints the gate's range. The output-stack margins come from the amplifier's block test decks, run during design and not kept as benches.
     - Met. 1.1908 to 1.2097 V over 120 runs, the stage's rest current included (R24). The crossings ss, -20 C, 3.3 V and ff, 85 C, 1.6 V are among these runs, since each corner runs at both supplies.
   * - R6
     - With Rz of 17 kOhm the complex pole pair peaks at 10 mA and lifts the flattened gain above unity. A bench that reads the first crossing reports 117 degrees.
     - high
     - Rz of 5 kOhm, zero near 3 MHz.
     - Bench stability reads the margin at the last unity crossing and prints the number of crossings and the peak gain above the first, row phase_margin.
     - Met. One crossing everywhere, 72.2 to 96.5 degrees, peak gain above the first crossing -15 dB or lower. 73.2 to 92.7 degrees at the crossing rows.
   * - R7
     - PMOS input pairs lack common-mode headroom at slow_cold and 1.6 V, so the tails enter triode.
     - medium
     - Pairs in weak inversion (W/L about 250) with their wells on their common sources, in the amplifier and in the window.
     - Block test decks of the amplifier and the window at slow_cold and 1.6 V, run during design and not kept as benches. Bench psrr at every corner.
     - Met. Amplifier tail 0.218 V above saturation and within 2.2% of its 3.3 V current (block decks, before the stage). Window tail 0.18 V above saturation. PSRR at 1 kHz 51.9 dB at worst.
   * - R8
     - A switch at the bottom of the ladder shifts the output by 1.35% between 1.6 and 3.3 V.
     - medium
     - No switch in the ladder. The output discharge switch holds it at ground in power-down.
     - Bench line at slow_cold, row line_regulation.
     - Met. 0.038%, within the 1% row. The ripple-cancellation stage's net current into the gate changes with VIN and moves VOUT by 0.46 mV over the range; with the stage's outputs tied to a fixed node in a scratch copy, the line bench at slow_cold gave 0.00016%.
   * - R9
     - A 0.5 to 5 mA step dips the output below the window, and ready drops at the first clock with pg low.
     - medium
     - Ready drops only after 32 consecutive clocks of pg low.
     - Bench load_step with the sequencer, row ready_through_load_step. Bench short, row ready_drop_on_short. The sequencer's testbench (row sequencer_bench) holds pg low for fewer than 32 clocks with a 1 us short and for longer with a held one.
     - Met. Ready held through the step. Ready falls 3.447 us after a short. The plan's 3.4 us left out the two synchroniser clocks and the window's delay, so the row holds it to 3.6 us.
   * - R10
     - The CPU budget left out the faults' reruns and the drawn core.
     - low
     - The budget counts about 71 min of CPU, about 10 min on 8 cores.
     - CI's log gives each configuration's time.
     - Met for CI's time, over the CPU budget. ``make signoff`` at commit e60aa79 took 17 min 42 s on 8 cores for both configurations with their faults, with 119 min of CPU, while other simulations shared the machine. The routed sequencer's phase bench takes about 55 min of it (15 runs at a 0.1 ns step), and the power-down bench 234 s at fast_hot.
   * - S1
     - The power-down bench counts no sequencer current, because the RTL runs under d_cosim. About 80 cells and a running clock would draw several uA against the 1 uA limit.
     - high
     - The sequencer's counters clear whenever en is low, so every wake-up starts alike. Gating its supply and clock with raw en needs the routed sequencer.
     - Bench powerdown on the routed sequencer at fast_hot, row powerdown_current.
     - Met, see R19, R20, R25 and R26.
   * - S2
     - A short at 0.6 V opens at 0.1 mA. 27 mA charges 300 pF at 90 V/us, and the gate cannot rise in time, so VOUT overshoots toward 1.8 V.
     - high
     - A fast shunt from VOUT to ground above the regulation range is needed. The gate loop alone cannot act within the few nanoseconds that 60 mV allows.
     - Bench short releases the short at 15 us, row short_release_peak (at most 1.26 V).
     - Open at fast_hot. The output shunt of R11 and R18 brings the peak to 1.236, 1.228 and 1.285 V at typ, slow_cold and fast_hot.
   * - S3
     - Power-good has no offset budget. A sample at 1.166 V leaves 7.3 mV above the threshold, which hysteresis and an 8 mV offset can take.
     - medium
     - Hysteresis placed outside the window, so the assert points stay at the window edge. Input pairs sized for 3 sigma of 2.4 mV.
     - Window block test deck with 20 samples at typ, run during design and not kept as a bench. Row power_good in the regulation bench, 20 samples at every corner and supply.
     - Met. Assert points 3.57 to 4.09% from 1.2 V (design-time deck). pg high in all 120 regulation runs.
   * - R11
     - The output leaves the island's range on fast events: a released short 1.55 to 1.69 V, load release 10 to 0.1 mA 1.52 to 1.59 V, VIN rise 2.39 to 2.43 V, VIN fall 0.84 to 0.86 V, load step 0.93 to 0.98 V.
     - high
     - An output shunt driven by a rise detector, a pull-up boost from VIN, an input feedforward and a 1 pF capacitor from VOUT to fb.
     - Benches fast_load, fast_line and fast_wake at every corner, bench short with its release. Rows of the project's own for peak, trough and excursions, and short_release_peak.
     - Open in part. Short release 1.228 to 1.285 V (missed at fast_hot), load step 0.1 to 10 mA 0.969 to 1.005 V (missed at typ and fast_hot), load release from 10 mA 1.275 to 1.284 V, and from 5 mA 1.2616 V at fast_hot. With the ripple-cancellation stage (R23) the input rise peaks at 1.223 to 1.256 V and the input fall's trough is 1.118 to 1.166 V, both met. The 0.5 to 5 mA step, the input fall's peak and every wake-up are met. Each miss stands in ``signoff/pending`` with its attempts in ``doc/failures.rst``.
   * - R12
     - The load-step undershoot was measured from a level averaged during the ramp, 87 mV reported against 124 mV.
     - medium
     - The level before the step is taken from before the load leaves its first plateau, and the release's overshoot is printed too.
     - Known-answer test of a ramped step whose output falls during the ramp, in ``tests/test_measure.py``. Stretch row load_step_undershoot.
     - Met. The test fails on the old window. Undershoot 99.6 to 121.8 mV against the stretch row's 200 mV.
   * - R13
     - Wake-up into 0.1 mA overshoots 72 mV at fast_hot.
     - medium
     - The pull-up boost from VIN.
     - Bench fast_wake at 0.1 and 10 mA at every corner, rows fast_wake_overshoot and fast_wake_peak.
     - Met. Peak 1.219 V at most, into 0.1 and 10 mA at every corner. The overshoot is 17.5 mV at fast_hot into 0.1 mA, from the stage's settling (R23), and below 0.01 mV elsewhere.
   * - R14
     - A rise detector's rest current into the gate shifts VOUT by 33 mV per uA, so output_low fails in some samples.
     - medium
     - The rise detector drives the output shunt instead of the gate, behind a dead zone, so no current reaches the gate at rest.
     - Bench regulation with 20 samples at every corner and both supplies, rows output_low and output_high.
     - Met. 1.1908 to 1.2097 V in all 120 runs. No detector current reaches the gate; the stage's rest current does, within R24's row.
   * - R15
     - A pull-up boost that starts at 30 mV on fb starts at the 1.26 V ceiling.
     - high
     - The pull-up boost starts about 10 mV above vref_ss on fb.
     - Benches fast_wake and fast_line.
     - Met. The input rise peaks at 1.223 to 1.256 V with the ripple-cancellation stage (R23), against 1.34 to 1.36 V before it.
   * - R16
     - Two boosts with late release relay around the regulation point, 1.02 to 1.36 V with a period near 0.3 us.
     - high
     - Proportional boosts that never conduct together, with bounded gain.
     - Every fast-event bench prints its excursions beyond 2% and its settling time. Bench stability.
     - Open in part. No sustained relay was seen, and the margin is 72.2 degrees at worst, but a load release from 10 mA, at fast_hot an input rise, at typ and fast_hot an input fall end with two excursions and a released short with up to three. The sink boost is not yet proportional.
   * - R17
     - A falling input has no fast path, so VOUT falls to 0.84 V.
     - high
     - A two-way feedforward from VIN's slope into the gate.
     - Bench fast_line, VIN 3.3 to 1.6 V in 1 us at 0.1 and 10 mA, row fast_line_fall_trough.
     - Met with the ripple-cancellation stage of R23, which replaced the two-way feedforward. The trough is 1.118 to 1.166 V at every corner and both loads.
   * - R18
     - A rise detector into the gate has too little charge for a short's release at fast_hot.
     - high
     - The detector drives an NMOS shunt on VOUT, which needs far less charge, held near conduction while the limit acts.
     - Bench short with its release at every corner, row short_release_peak.
     - Open at fast_hot. The shunt, held near conduction while the limit acts, gives 1.236 and 1.228 V at typ and slow_cold and 1.285 V at fast_hot.
   * - R19
     - Clock tree synthesis may put a buffer between the clk pin and a gate that stops the clock. It switches 20 to 30 fF at 10 MHz in power-down (0.35 to 1 uA), which a bench on the netlist before the flow does not see.
     - high
     - The kit's clock gate sg13g2_lgcp_1 is the only load of clk and is kept by the flow (dont_touch). The flow script fails unless clk has exactly one load. The power-down bench runs the routed netlist with every buffer as kit cells at transistor level, with the clock running.
     - Bench flow (rows flow_violations, flow_setup_slack, flow_hold_slack), bench powerdown at fast_hot printing the sequencer's VLOGIC current apart (row powerdown_current).
     - Met. The flow script finds clock_gate/B, since R25 the kit's AND, as clk's only load. Power-down is 0.697 uA at fast_hot on the routed netlist, 0.642 uA of it the sequencer's VLOGIC current, and the gated clock stays below 0.1 mV. No routing violation, setup slack 48.62 ns and hold slack 0.137 ns at worst.
   * - R20
     - About 23 flops and 50 gates leak 0.2 to 0.65 uA at fast_hot, so the power-down sum passes 1 uA.
     - high
     - A deck of one flop, gate, inverter, buffer and the clocked clock gate at fast_hot sets the budget before the RTL. One counter serves the timeout and pg-low counts, busy is taken from the synchroniser and en_bias alone, and the clock tree uses sg13g2_buf_1 only. The four enables stay flops rather than decoding from a two-bit state, because four enables and the off state need five states, and decoding three of them from a Gray count saves one flop (20.9 nA at fast_hot, less the decode gates' leakage) while ss_run could glitch when en falls in its third state.
     - Bench cell_leakage at fast_hot, then bench powerdown at fast_hot on the routed netlist.
     - Met for the limit, missed for the plan's share. The deck gives 318 nA for the clocked latch-based gate and 20.9 nA for each cleared flop at fast_hot. With the AND gate of R25, the routed sequencer (19 flops, 81 cells) draws 0.642 uA against the 0.4 uA share, and power-down holds with 0.30 uA of margin. The miss stands in ``signoff/pending`` as sequencer_powerdown_share (R26).
   * - R21
     - The stock constraints time the clock gate against en and give about -30 ns of hold slack. In RTL, en and the gated clock change in one time step, so the first capture may differ between Icarus and Verilator.
     - medium
     - en and rst_n are false paths in the flow's SDC, with the reason there. The testbench changes en only while clk is low, except in its pulse steps, and checks that every flop behind the synchroniser is cleared from the second clock with the synchronised en low and that busy follows the flops.
     - Bench sequencer in Icarus and Verilator (row sequencer_bench), bench flow (slack rows).
     - Met. No failed check in Icarus or Verilator, the cleared-flop and busy checks included. Worst setup slack 48.62 ns and hold slack 0.137 ns with the derate.
   * - R22
     - A 0.2 ns dip on an asynchronous en clears en_bias and en_amp but not en_pass, ss_run and ready, so the pass stays on with no amplifier and ready stays high for 3.2 us.
     - medium
     - en is sampled only by the synchroniser. The clock gate's enable is en or busy, so the logic clears itself synchronously after en falls, and rst_n alone clears asynchronously.
     - Bench sequencer, en pulses shorter than a clock at six phases while off and dips in regulation, each checked to change nothing or to run or end the whole sequence.
     - Met. 30 pulses while off (six phases, five widths) and 12 dips in regulation, in both simulators, each left the outputs unchanged or ran or ended the whole sequence.
   * - R23
     - The stage's bandwidth, its current and the 1 MHz row do not fit together. The gate must follow VIN to hold the pass device's Vsg, and the amplifier's 4 uA of linear current follows only 0.2 to 0.4 V/us, so a 10 us ramp of VIN moved VOUT by +53 to -90 mV, and PSRR at 10 kHz, 100 kHz and 1 MHz was 30.3 to 31.2, 10.4 to 11.3 and 0.3 to 2.0 dB.
     - high
     - A class-AB ripple-cancellation stage from a cap_cmim Cs on VIN into the gate in both directions, k Cs equal to Cc, with up to 8 uA at typical. It replaces the thresholded input feedforward.
     - Bench psrr at every corner, 0.1 and 10 mA, 5 samples, rows psrr_10khz, psrr_100khz, psrr_1mhz and psrr_lowest. Bench line_ramp, rows line_ramp_low and line_ramp_high. Bench quiescent at typ and 3.3 V.
     - Open in part. 48.9 dB at 10 kHz, at least 0.42 dB everywhere, and VOUT within 1.191 to 1.210 V through the 10 us ramps, all met. 100 kHz is 35.1 and 34.2 dB at typ and fast_hot but 29.0 dB at slow_cold and 10 mA, and 1 MHz is 11.4 and 11.5 dB at typ and slow_cold but 9.47 dB at fast_hot and 10 mA, both pending with their attempts (``doc/failures.rst``, entries 61, 64, 77 and 78). The stage draws 7.8 uA from VIN at typ and 3.3 V (7.4 uA at 2.5 V), read through a 0 V meter in a scratch copy of the regulation bench, and the quiescent current is 43.5 uA against 50 uA. The stage shortens the wake-up by 0.24 us at typ, which the model now carries (``doc/model.rst``): errors 6.1, 1.0 and 4.2 %.
   * - R24
     - The class-AB stage's rest current reaches the gate: the push and pull each carry about 3 uA, and their mismatch gives 0.12 to 0.4 uA of net current at the gate, 4 to 13 mV at VOUT.
     - high
     - Both outputs cascoded in weak inversion, unity mirrors sized for matching (pull devices 256 um by 2 um), and a budget of 0.3 uA at 3 sigma.
     - Bench regulation with 20 samples at every corner and both supplies, printing the stage's net output current, row stage_rest_current. Bench line at slow_cold.
     - Met. -0.26 to 0.24 uA at 3 sigma. VOUT 1.1908 to 1.2097 V in 120 runs, and line 0.038%.
   * - R25
     - An AND clock gate with busy from the rising edge fails the gating hold check by about -49 ns, since busy falls while clk is high.
     - high
     - The kit's sg13g2_and2_1 gates the clock, its enable en or busy_held, with busy_held taken by one flop on the falling edge of the gated clock. The flow keeps both, times the gating checks on the AND's enable on a loop-free copy and fails unless clk has one load. ``doc/sequencer.rst`` argues the glitches.
     - Bench flow, rows flow_gating_slack, flow_setup_slack and flow_hold_slack. Bench sequence_phases, the routed netlist at transistor level with en at five phases of clk, two of them while clk is high, row sequence_phases_partial. Bench sequencer.
     - Met. Gating hold slack 0.892 and 0.361 ns at the slow and fast corners, and -49.1 ns with busy_held on the rising edge. No partial sequence in the 15 runs, and gclk below 0.06 mV while idle.
   * - R26
     - With the AND gate, 18 flops at 20.9 nA and 0.19 uA of other cells still leave the sequencer's 0.4 uA share missed at fast_hot.
     - medium
     - The share stays 0.4 uA in the budget and stays pending with this analysis and its best figure.
     - Bench powerdown at fast_hot on the routed netlist, printing the sequencer's current and its flop count.
     - Open. The sequencer draws 0.642 uA with 19 flops (0.885 uA with the latch-based gate), and power-down is 0.697 uA against 1 uA. The flops alone take 0.40 uA; ``doc/sequencer.rst`` section 4 gives why each stays.
   * - R27
     - The output capacitor's plates of 10,000 um2 and Cc's of 6,659 um2 pass the kit's 5,625 um2 a MIM device, and the output capacitor alone passes the kit's recommended total a chip.
     - high
     - Every cap_cmim at most 75 um square: Cc and Cs as two 5 pF plates of 57.7 um, the output capacitor as 40 plates of 70.7 um. The two leaves of 150 pF and the chip total are left to the drawing of every leaf.
     - The schematic's plates, read from ``circuits/ea.spice`` and ``circuits/licora.spice``. DRC of the drawn ea and cout comes with their drawing.
     - Met in the schematic: the largest plate is 73 um square (the shunt's 8 pF). DRC open until the leaves are drawn.
   * - R28
     - boost_cut floats in power-down, crosses the limit flag's inverter and draws 11.5 uA over 10 ms at fast_hot.
     - high
     - An NMOS switch on amp_off holds it at ground.
     - Bench sleep, row sleep_current.
     - Met, 0.056 uA at d2a6041.
   * - R29
     - VOUT's first jump at wake-up finds the window's mirrors still off and lifts first_lo toward ok_lo.
     - low
     - A 0.15 pF kick from amp_off settles pbias.
     - Bench wakeup, rows wake_pg_output, wake_ready_output.
     - Met, 1.187 V at b718b14.
   * - Lesser
     - The divider's ratio row of 0.1% is tighter than the kit's rppd mismatch (0.043% for one sigma over 20 samples).
     - low
     - The row is 0.2%.
     - The divider's row, built with its drawing.
     - Open until the divider is drawn.
