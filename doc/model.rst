.. ==============================================================================
.. model.rst    Real-number model of the regulator
.. ==============================================================================

Licora real-number model
========================

``model/licora_model.sv`` is a real-number SystemVerilog model of the analog
top ``licora``. It holds one module for each block and a top module,
``licora_model``, with the SPICE top's pins. Every block advances on a common
1 ns step, and each module reads the others' values of the previous step, so
the model gives the same waveforms in Icarus (``iverilog -g2012``) and in
Verilator (``--binary --timing``). Its parameters are read from plusargs, and
the defaults in the source are the typical fit. The model bench fits them
from block simulations at each corner, runs the model with the sequencer RTL
and compares its wake-up with the transistors'.

1 Ports
-------

The ports of ``licora_model`` are listed in the following table. The output
cannot be loaded by a resistor in SystemVerilog, so the load is given as a
Thevenin pair.

==========  =========  =====  ===============================================
Port        Direction  Type   Function
==========  =========  =====  ===============================================
vin         input      real   input supply, V
vlogic      input      real   logic supply, V
vref        input      real   reference, V
ibias       input      real   bias current, A
en_bias     input      logic  bias enable from the sequencer
en_amp      input      logic  amplifier enable
en_pass     input      logic  pass enable
ss_run      input      logic  soft-start release
load_r      input      real   load resistance from vout to load_v, Ohm
load_v      input      real   far end of the load, V (0 for a resistor, 0.6 for the short)
vout        output     real   regulated output, V
pg          output     logic  power-good
==========  =========  =====  ===============================================

2 Equations
-----------

The following table gives the equation of each block. The error is
e = vref_ss - fb, and the loop's set point is vref_ss / 0.5.

=========  ======================================================================
Block      Model
=========  ======================================================================
shifter    each enable reaches the VIN domain after t_shift_rise or t_shift_fall, and stays off while VLOGIC is below 0.6 V or VIN below 1.0 V
bias       nbias rises to v_nbias with a time constant of t_bias / ln 50, and the amplifier acts once t_bias has passed after bias_on
divider    fb, tap_lo and tap_hi are 1/2, 25/48 and 25/52 of VOUT, vref_ss follows VREF with tau_ss while ss_on is high and is held at 0 V otherwise, and 580 Ohm discharges VOUT while pass_on is low
ea, pass   once the error passes v_detect the gate leaves VIN, and the pass conducts t_travel later; VOUT then moves by a single pole at fc towards the set point, plus the boost's slew s(e) x i_boost / c_miller, where s rises from 0 at v_detect to 1 at v_full
stage      the ripple-cancellation stage's input peaks t_rc after amp_on and then falls by v_rc with tau_rc, at a rate r; the stage reads the fall as a falling VIN and pulls Cs x r from the gate, and with k Cs equal to the gate's capacitance the set point gains -r / (2 pi fc)
ilimit     the pass current is bounded by 0 and ilim, and the boost is cut while the bound holds
window     power-good asserts once tap_lo lies pg_lo_on above VREF and tap_hi pg_hi_on below it, releases at pg_lo_off and pg_hi_off, and changes t_pg_rise or t_pg_fall after its comparators
=========  ======================================================================

The stage's term is the loop's answer to a current into the gate: a current
i at the gate of a Miller loop whose crossover is fc leaves an error of
i / (2 pi fc Cc) at the output, and the stage's current is Cs times the rate
of its input, with Cs equal to Cc. The rise of the stage's input from its
drained level before the peak falls within the gate's fitted travel and is
not modelled apart. VIN is held constant in the model, so the stage answers
only its own settling.

The output node is solved in the amplifier's module, which holds the 302 pF
of output and wiring capacitance, the 400 kOhm ladder and the load. While the
pass current that the loop asks for lies between 0 and ilim, VOUT takes the
loop's value. Otherwise the bound is held for the step and the node is solved
exactly for that constant current, so a 1 Ohm load to 0.6 V under the current
limit settles at 0.6 V + ilim x 1 Ohm with no ringing at the 1 ns step. In
power-down the gate sits at VIN, the output discharges and vref_ss is held at
ground. With a short present at wake-up, the error stays negative until
vref_ss passes 0.3 V, so the gate does not travel before, and then the limit
holds.

3 Fitted parameters
-------------------

The model bench (``benches/model.py``) runs the block decks of
``benches/model/`` and the core's limit deck through the corner's models and
cells, with the drawn core extracted and every other block from its
schematic. The following table gives each parameter, the deck that gives it
and its fit at each corner, from ``signoff sim signoff/licora.toml model
--corner typ,slow_cold,fast_hot`` at commit c3c9edc.

============  ===========================================  ==========  ==========  ==========
Parameter     Deck and measurement                         typ         slow_cold   fast_hot
============  ===========================================  ==========  ==========  ==========
fc            loop (ac, 5 mA), last unity crossing         0.352 MHz   0.362 MHz   0.329 MHz
i_boost       ea, gate held, boost at full error           159 uA      103 uA      212 uA
v_detect      ea, gate held, error at 10 % of the boost    119 mV      106 mV      118 mV
v_full        ea, gate held, error at 90 % of the boost    167 mV      149 mV      196 mV
c_miller      ea, gate held, VOUT ramped at 0.5 V/us       10.2 pF     11.1 pF     9.08 pF
t_dead        ea, gate free, ss_on to 0.5 mA of pass       0.419 us    0.596 us    0.283 us
t_travel      ea, gate free, v_detect to 0.5 mA of pass    0.306 us    0.474 us    0.205 us
v_on          ea, gate free, VIN less the gate at 0.5 mA   0.640 V     0.753 V     0.502 V
t_bias        ea, nbias within 2 % after en_bias           0.342 us    0.367 us    0.273 us
t_rc          ea, gate free, amp_on to the stage's peak      1.34 us     1.17 us     1.72 us
v_rc          ea, gate free, the stage input's fall          51.2 mV     29.5 mV     95.4 mV
tau_rc        ea, gate free, the fall to 1/e                 0.671 us    0.653 us    0.792 us
tau_ss        softstart, ss_on to 63 % of vref_ss          0.488 us    0.596 us    0.401 us
t_shift_rise  softstart, ss_run to ss_on rising            2.26 ns     5.31 ns     1.56 ns
t_shift_fall  softstart, ss_run to ss_on falling           2.36 ns     4.36 ns     1.73 ns
ilim          core_limit, current into 0.6 V               26.9 mA     27.4 mA     26.9 mA
pg_lo_on      window, tap_lo less VREF at pg rising        3.9 mV      3.6 mV      4.0 mV
pg_lo_off     window, tap_lo less VREF at pg falling       -7.9 mV     -7.4 mV     -8.5 mV
pg_hi_on      window, tap_hi less VREF at pg rising        -5.9 mV     -5.7 mV     -6.0 mV
pg_hi_off     window, tap_hi less VREF at pg falling       7.6 mV      6.9 mV      8.4 mV
t_pg_rise     window, 20 mV step of tap_lo                 0.636 us    0.594 us    0.687 us
t_pg_fall     window, 20 mV step of tap_lo                 0.405 us    0.393 us    0.398 us
============  ===========================================  ==========  ==========  ==========

The amplifier deck holds two copies. In the first, the divider's soft-start
and ladder drive the amplifier and the drawn core with VOUT held at ground,
and the enables come one clock apart through the kit's buffers and the
shifters, so the gate leaves VIN as in a wake-up while the bias lines still
settle. In the second, the gate is held 0.8 V below VIN, both inputs start at
0.25 V, where they sit while VOUT follows the soft-start, and the reference
input rises through 100 kOhm and 5 pF, the soft-start's own filter. The
held copy's ripple-cancellation stage also starts at amp_on, and its net
output current into the held gate, the push device's current less the pull
device's, is added back to the held source's current, so that only the
amplifier's current is fitted. The stage's figures come from the first
copy's stage input, rc_in. The pass device's gate-drain overlap is not in
c_miller, since the held copy has no pass device. The window's thresholds are taken on a 2 mV/us ramp of each
tap, so they include about 1 mV of the comparators' delay.

4 Wake-up against the transistors
---------------------------------

The model bench also runs the transistor wake-up deck (``benches/wakeup.sp``
with its fixture and the sequencer under d_cosim), and the model runs in
Icarus with the same RTL under ``model/wakeup_tb.sv``, which repeats the
fixture's supplies, 10 MHz clock from 50 ns, reset, en at 3.03 us and the
240 Ohm load. Both are timed by ``benches/measure.py wakeup``, from en to VOUT
within 2 % of its final value. The following table gives the figures of the
same runs, with the bench's CPU time while three corners ran side by side.

==========  ===========  ===========  ==========  =========
Corner      Model        Transistors  Error       CPU a run
==========  ===========  ===========  ==========  =========
typ         3.061 us     2.883 us     6.1 %       54 s
slow_cold   3.506 us     3.471 us     1.0 %       69 s
fast_hot    2.614 us     2.728 us     4.2 %       53 s
==========  ===========  ===========  ==========  =========

The specification's limit is 15 % at every corner. These runs are ``signoff
sim signoff/licora.toml model --corner typ,slow_cold,fast_hot`` at commit
c3c9edc. Without the stage's term the model gave 3.232 us at typ, 12.1 %
from the transistors, since the stage had shortened the transistors'
wake-up by 0.24 us (``doc/failures.rst``, entry 67). The model's output
leaves ground 0.05 and 0.06 us before the transistors' at typ and slow_cold
and 0.03 us at fast_hot, and then rises more slowly between 20 and 80 %, at
0.83 to 0.86 V/us against 1.25 to 1.32 V/us. The loop's pole is fitted at
the 5 mA operating point, while in the transistors the boost still acts on
the lag of fb behind vref_ss during the rise. The stage's term reproduces the
overshoot at fast_hot, 6.97 mV in the model against 7.20 mV in the
transistors. ``doc/model_phases.rst`` records the model's
wake-up over 25 phases of en against the clock.

5 Running
---------

The model bench runs at one corner as follows, and prints every fitted
parameter, ``wake_model_us``, ``wake_spice_us``, ``wake_error_pct`` and its
own CPU time (``cpu_s``).

::

    signoff sim signoff/licora.toml model --corner typ
    make model                      # every corner, model and transistors side by side
    make model CORNER=fast_hot
    make model-phases               # the phase record, outside CI

The bench writes its decks, logs and ``fit.json`` into its run folder. Any
ngspice error, a missing waveform or an unmeasured figure stops it with a
non-zero exit. It runs one simulation at a time, and ``MODEL_JOBS=3`` lets it
run three. The model can be run by hand at a fit, for example::

    iverilog -g2012 -o build/model.vvp model/licora_model.sv logic/licora_seq.sv model/wakeup_tb.sv
    vvp -n build/model.vvp +tau_ss=0.52e-6 +load_r=1 +load_v=0.6

6 Planted fault
---------------

``tests/faults/softstart_cap_copied.patch`` draws the soft-start capacitor at
the Miller capacitor's size (81.6 um square, about 10 pF), and its
``[[fault]]`` entry expects the row softstart_tau to fail. In a copy of the
project at commit 81b8fa7 with the patch applied, ``signoff sim`` of the
soft-start bench gave 0.975, 1.19 and 0.800 us at typ, slow_cold and fast_hot
against the 0.65 us limit (0.491, 0.603 and 0.403 us without it), and the
model bench at typ fitted a tau_ss of 0.936 us instead of 0.488 us and woke
the model in 4.79 us against the transistors' 4.98 us. The wake-up row alone
would not catch this slip, since 4.98 us is within its 5 us limit. ``signoff
run --only faults`` was not run, because it first runs every row of the
configuration on a clean copy.

7 Limits of the model
---------------------

The model is fitted for the wake-up. It carries none of the amplifier's fast
paths (output shunt, pull-up boost) and the ripple-cancellation stage only
for its own settling after amp_on, not for a change of VIN, so load and input
steps, supply rejection, the release of a short and the peak after it are
not modelled. Line
and load regulation are ideal, and the output follows vref_ss / 0.5 exactly.
The power-good comparators see the taps without the ladder's own delay.
