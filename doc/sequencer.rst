.. ==============================================================================
.. sequencer.rst    Licora sequencer datasheet
.. ==============================================================================

Licora sequencer
================

The sequencer ``licora_seq`` (``logic/licora_seq.sv``) runs from VLOGIC on the
10 MHz system clock. It brings the regulator's blocks up one clock apart after
en, reports ready and timeout, and stops its own clock in power-down. Its only
clock load is the kit's two-input AND ``sg13g2_and2_1``, which the flow keeps
(dont_touch) with the flop that holds it open. No node inside the sequencer
toggles while en is low and the logic is idle. The routed netlist has 19
flops and 81 cells.

1 Ports
-------

The ports are listed in the following table. Every input but clk is
asynchronous to the clock.

===========  ======  ===========================================================
Port         Dir     Function
===========  ======  ===========================================================
clk          in      10 MHz system clock, drives the clock gate alone
rst_n        in      asynchronous clear of every flop, active low
en           in      regulator enable, sampled by a two-flop synchroniser
pg           in      power good from the window block, two-flop synchroniser
en_bias      out     bias enable
en_amp       out     amplifier enable
en_pass      out     pass device enable
ss_run       out     soft-start release
ready        out     output in regulation
timeout      out     no ready within 64 clocks of en_bias, held until en falls
===========  ======  ===========================================================

2 Operation
-----------

en and pg each pass two flops, and en_s and pg_s below are their
synchronised values. Every output is taken straight from a flop, so none of
them can glitch. The enables are four flops rather than a decode of a two-bit
state, because four enables and the off state need five states. A Gray count
decoding three of them would save one flop (20.9 nA at fast_hot, less the
decode gates' leakage), and ss_run could glitch when en falls in its third
state. The following table gives the sequence after en rises,
counted in clocks from the first clock at which en_s is high.

=====  ===============================================================
Clock  Event
=====  ===============================================================
1      en_bias asserted
2      en_amp asserted
3      en_pass asserted
4      ss_run asserted
8      earliest ready, at the fourth consecutive clock with pg_s and
       ss_run high
65     timeout asserted if ready is still low, 64 clocks after en_bias
=====  ===============================================================

Once ready is high it drops only after pg_s has been low for 32 consecutive
clocks (3.2 us), so a load step does not drop it while a short does. A ready
that has dropped comes back after four clocks of pg_s high, and once ready
has risen timeout is no longer asserted. The RTL before the clock gate still
asserted timeout at clock 65 when ready had risen and dropped again before
it. At the first clock at which en_s is low
every output drops, and every flop clears at the same clock.

One six-bit counter serves both counts, because they never run together.
While ready is low it counts the clocks after en_amp, sets timeout as it
passes from 62 to 63 and then stays at 63. While ready is high it restarts
from 32 at every clock with pg_s high and counts up while pg_s is low, and
ready drops at the 32nd consecutive clock with pg_s low, when the count is
full. A two-bit count serves pg-high. The following table lists the flops.

==================  =====  =========================================
Flops               Count  Function
==================  =====  =========================================
en_sync, pg_sync    4      synchronisers
en_bias to ss_run   4      enable chain
count               6      timeout count, then pg-low count
high_count          2      pg-high count
ready, timeout      2      outputs
busy_held           1      clock gate enable, on the falling edge
==================  =====  =========================================

The wake-up at typical was the same before and after the clock gate and the
shared counter: ``signoff sim signoff/licora.toml wakeup --corner typ`` gave
ss_run 0.521 us and ready 4.221 us after en and a wake-up time of 3.127 us,
both on the RTL of commit a7fabcc and on that of commit 17ff25e (schematic
regulator, RTL under d_cosim). On commit 17ff25e the short and load_step
benches at typical gave the figures of the regulator's results in the README,
with ready dropping 3.447 us after a short.

3 Clock gating
--------------

The clock gate is the kit's AND ``sg13g2_and2_1``, instance ``clock_gate``,
with clk on its B input and ``gate_enable = en | busy_held`` on A. Its output
gclk clocks every flop. busy is high while en_sync or en_bias is set. Every
other flop can only be set at a clock at which en_s is high, which sets
en_bias as well, and every one of them clears at the clock at which en_bias
clears, so in every state the logic can reach busy is high exactly while any
flop is not cleared, without a wide OR whose cells would leak in power-down.
busy_held is busy taken by one flop on the falling edge of gclk. It is active
high (the architecture calls it busy_n, for the negative edge). The raw en
opens the gate, so the synchroniser sees a rising en at once, and busy_held
keeps it open after en falls until the logic has cleared itself
synchronously. Then the gate closes with gclk low.

The AND cannot glitch while its enable is low. Its first stage is a NAND whose
output is held high by the PMOS on A, and clk on B drives the lower of the two
series NMOS, so a toggling clk only moves the node between them, which is at
ground, and gclk stays low. The cell then draws only leakage, 6.9 nA at
fast_hot (section 4), against 318 nA for the latch-based gate that it
replaces, whose latch and clock inverters toggled with clk.

The enable may change only while clk is low, or the AND passes a shortened
pulse. busy changes just after a rising edge, while clk is high, so it is
taken again on the falling edge. busy_held rises at the falling edge after
en_sync[0] has been set and falls at the falling edge after en_bias has
cleared, both while clk is low, and the timer's gating checks on the AND's
enable pin hold with 0.36 ns of hold slack at worst (section 5). With
busy_held taken on the rising edge instead, the hold check read -49.1 ns.

en rises asynchronously. If clk is low, the next rising edge passes whole. If
clk is high, gclk rises with en and the first gated pulse is shortened, down
to a runt when en rises just before clk falls. That pulse reaches every flop
on gclk, but in the idle state every flop is cleared and its D equals its Q,
except en_sync[0], which samples en as a synchroniser's first flop does. A
runt can leave en_sync[0] metastable, and the second flop gives it a clock to
resolve, as before. en_s then rises one clock earlier than it would at the
next whole edge, so en_bias comes two or three clocks after en, the same
clock of doubt that an ungated synchroniser has.

An en pulse shorter than a clock that falls while clk is high, before
busy_held is set, cuts the first pulse short, and busy_held may then rise
and open the gate again before clk falls. That extra edge also reaches only
the synchroniser, because en_s is still low and every other flop holds its
cleared value, so en_sync advances by at most one step. en_s is then high for
at most one clock, and the logic clears itself as after any short pulse
(section 2). The testbench clocks its own reference synchroniser through the
same gating, so it expects these edges. A copy of the phase deck below at
typ, with en high from 5 to 30 ns after a rising edge (commit d8cb60e), shows
the case on the routed netlist: gclk fell with en for 0.6 ns and rose again
with busy_held, en_sync advanced one step, en_bias was high for one clock,
and gclk stopped at the falling edge after en_bias cleared.

rst_n is the only asynchronous clear, because a short low pulse on an
asynchronous en would clear some flops and not others. It clears busy_held as
well. rst_n must be released while en is low, when the closed gate holds
every flop's clock low, because the flow does not time its release (a false
path in the SDC).

Synthesis sees the kit cell, with ``SYNTHESIS`` defined by the flow. Icarus
and Verilator compile ``clk & gate_enable`` in its place. When en rises while
clk is high, they give the shortened edge in the same time step and the
synchroniser takes en at once. The testbench checks that busy is high exactly
while a flop is set, that busy_held equals busy after every falling edge, and
that gclk does not move while en is low and every flop is cleared.

The bench ``sequence_phases`` runs the routed netlist of section 5 on its
own, as kit cells at transistor level, with the fixture's supplies and bench
clock, 100 pF on VLOGIC and the four output buffers. rst_n is released at
0.4 us, and en rises at one of five phases after the clock edge at 750 ns, in
a run of 2 us. The clock is high from 0.5 to 50.5 ns after that edge, so en
at 5 and 48 ns rises while clk is high, the latter 1.5 ns before clk falls.
The deck integrates by the trapezoidal rule with the step held to 0.1 ns and
1 TOhm from every node to ground, since with longer steps ngspice stopped
runs at clock edges with the timestep too small (``doc/failures.rst``, entry
74). A run counts as a partial sequence unless each of en_bias, en_amp,
en_pass and ss_run rises exactly once with no partial swing past a third of
VLOGIC, each just after a clock edge, en_bias two to four edges after en and
each later enable one edge after the one before. The row
sequence_phases_partial holds the count at zero at every corner. The
following table gives the clock edges from en to en_bias, from ``make
signoff`` at commit 8e48e04, with the highest gclk while en was low and the
logic idle.

==========  ===========  ===========  ===========  =================
en after    typ          slow_cold    fast_hot     Partial sequences
the edge
==========  ===========  ===========  ===========  =================
5 ns        2            2            2            0
48 ns       2            2            2            0
52 ns       3            3            3            0
75 ns       3            3            3            0
98 ns       3            3            3            0
==========  ===========  ===========  ===========  =================

The highest idle gclk was 0.045, 0.056 and 0.051 mV at typ, slow_cold and
fast_hot. With en while clk is high, the shortened first pulse clocks the
synchroniser, so en_bias comes one edge sooner than with en just after clk
falls, as argued above.

4 Power-down budget
-------------------

In power-down en is low and the clock keeps running at the pin. The AND holds
gclk low, so the sequencer draws only the leakage of its cells. The figures
per cell come from ``benches/cell_leakage.sp``, one kit cell of each kind on
its own VLOGIC ammeter with the cells in their cleared state, the clock gates'
enables low and their clocks running, averaged over 5 us of a transient. The
following table gives the VLOGIC current of each cell, from ``signoff sim
signoff/licora.toml cell_leakage --corner fast_hot`` (and ``--corner typ``)
at commit 781ed21. The flops, gates and the latch-based gate gave the same
figures as at commit 0f2ff0d, which set the first budget. Every figure comes
from the kit's cell schematics.

========================  ==========================  =========  =========
Cell                      State                       typ        fast_hot
========================  ==========================  =========  =========
sg13g2_dfrbp_1            cleared, clock low          0.36 nA    22.3 nA
sg13g2_dfrbpq_1           cleared, clock low          0.33 nA    20.9 nA
sg13g2_nand2_1            both inputs low             0.04 nA    0.50 nA
sg13g2_inv_1              input low                   0.03 nA    1.43 nA
sg13g2_buf_1              input low                   0.09 nA    5.90 nA
sg13g2_and2_1             B at 10 MHz, A low          0.36 nA    6.90 nA
sg13g2_lgcp_1             CLK at 10 MHz, GATE low     140 nA     318 nA
sg13g2_lgcp_1             CLK and GATE low            0.30 nA    16.9 nA
========================  ==========================  =========  =========

The latch-based gate's current was nearly all switching, because its two
internal clock inverters and the latch's transfer gates toggled with CLK,
about 24 fF at 10 MHz. The AND draws the leakage of a buffer. Its first stage
is held by its enable, so it is the same whether clk runs or not.

The design keeps every flop cleared in power-down. The following table sums
the routed netlist of section 5 at fast_hot from the figures above, with each
gate that has an output buffer (AND, OR and the like) counted as a buffer and
each inverting gate as an inverter.

============================================  =====  ==========  =========
Item                                          Count  Each        Total
============================================  =====  ==========  =========
flops (sg13g2_dfrbpq_1), cleared              19     20.9 nA     397 nA
clock gate (sg13g2_and2_1)                    1      6.9 nA      7 nA
gates with an output buffer, and buffers      24     5.9-6.9 nA  154 nA
inverting gates and inverters                 37     0.5-1.4 nA  37 nA
sequencer, estimated                                             0.60 uA
============================================  =====  ==========  =========

The powerdown bench runs the routed netlist at transistor level, as kit
cells from the kit's SPICE library, with the bench clock running, rst_n
released at 1.5 us and en low. The sequencer's VLOGIC pin has its own 0 V
ammeter, and seq_ua is the current through it, a part of ipd_ua. Both are
averaged over the last 5 us of a 20 us transient. The bench counts the flops
in the netlist that ngspice ran. The following table gives the figures from
``signoff sim signoff/licora.toml powerdown --corner fast_hot`` at commit
4d08a39, on the schematic regulator with the drawn core extracted and the
routed sequencer, beside those of the latch-based gate at commit e37d14d.

========================================  ==============  ==============  =========
Figure                                    lgcp, e37d14d   AND, 4d08a39    Limit
========================================  ==============  ==============  =========
ipd_ua, every supply                      0.941 uA        0.697 uA        1 uA
seq_ua, sequencer from VLOGIC             0.885 uA        0.642 uA
seq_flops, flops in the routed netlist    18              19
highest gated clock (GCLK)                0.09 mV         0.10 mV
========================================  ==============  ==============  =========

The sequencer's current falls by 0.24 uA, the latch-based gate's 318 nA of
switching less the busy flop and the other cells that the new RTL adds (81
cells against 75). The limit now holds with 0.30 uA of margin. The
architecture allows the routed sequencer 0.4 uA at fast_hot, so that share is
still missed by 0.24 uA. The flops alone take 0.40 uA of it. Every flop but the
synchronisers' is needed for a figure of the specification, and none of them
can be cut without changing the outputs. The following table gives what each
group costs at 20.9 nA a flop.

==================  =====  ========  ===================================================
Flops               Count  Current   Why it stays
==================  =====  ========  ===================================================
en_sync, pg_sync    4      84 nA     two flops each against metastability of en and pg
en_bias to ss_run   4      84 nA     each enable from a flop, so none can glitch
count               6      125 nA    the 64-clock timeout and the 32-clock pg-low count
high_count          2      42 nA     four clocks of pg high before ready
ready, timeout      2      42 nA     outputs from flops, so neither can glitch
busy_held           1      21 nA     enable change only while clk is low
==================  =====  ========  ===================================================

A decode of a two-bit state for the enables would save two flops (42 nA)
and could glitch ss_run, and the other 62 cells take about 0.24 uA, so no
netlist that keeps the outputs comes near 0.4 uA with the kit's cells. The
miss stands in ``signoff/pending`` as sequencer_powerdown_share.

5 Flow
------

``logic/flow/run.sh FOLDER`` runs Yosys (read_slang) and the kit's stock
OpenROAD flow on ``licora_seq`` into FOLDER, on ``NUM_CORES`` cores given by
the caller. ``make build`` runs it into ``build/seq/flow`` and
``make seq`` prints its figures. The script fails on any flow error, and
unless clk drives the clock gate's B pin alone and the clock gate and the
busy flop are still dont_touch and on VDD and VSS in the routed design. The
following table gives the settings in ``logic/flow/config.mk`` and
``logic/flow/constraint.sdc``.

=======================  ============================================================
Setting                  Value
=======================  ============================================================
clock                    100 ns on clk, 0.5 ns setup uncertainty
derate                   0.95 early, 1.05 late
corners                  slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty
false paths              from en and rst_n, with the reason in the SDC
pg, outputs              20 ns input and output delay, 20 fF output load
kept cells               clock_gate and the busy flop, dont_touch from floorplan on
clock tree               sg13g2_buf_1 only, clusters of 8, buffers 100 um apart
ports                    not buffered, the outputs drive the regulator's kit buffers
repair margins           0.1 ns setup and hold
fill                     sg13g2_fill_1 and sg13g2_fill_2, no decap cells
router seed              OR_SEED 7
=======================  ============================================================

Synthesis puts an inverter between the clock tree and the busy flop's CLK.
CTS clones every clock inverter next to its register and reconnects the
register's CLK, which a dont_touch cell refuses, so ``cts_start.tcl`` lifts
the busy flop's flag for CTS and ``cts_end.tcl`` sets it again.

The timer infers a gating check on an AND that a clock and a signal meet,
with setup to the next rising edge of clk at B and hold to its falling edge.
busy_held gates the clock that clocks it, and the timer breaks that loop at
the OR ahead of the AND, so it infers no check on the enable pin of the
routed design. ``check.tcl`` therefore times the check on a copy in memory,
after the netlist is written, in which the busy flop's CLK is cut from the
tree and driven by a clock of its own at the edge, latency and slew that the
tree gives it at each corner. A busy flop on the rising edge read -49.1 ns of
gating hold slack there, so the check sees the miss it guards against.

The flow's figures are given in the following table, from
``NUM_CORES=1 signoff sim signoff/licora.toml flow --corner typ`` at commit
d8cb60e. Slack is the worst with the derate, after routing with extracted
parasitics. The half-clock path from busy to busy_held sets the setup slack.

====================================  ====================
Figure                                Value
====================================  ====================
cells, fill excluded                  81
flops (sg13g2_dfrbpq_1)               19
buffers, clock tree and repair        7
cell area                             1491 um2
setup slack, slow / fast              48.62 / 49.15 ns
hold slack, slow / fast               0.326 / 0.137 ns
gating setup slack, slow / fast       48.47 / 49.08 ns
gating hold slack, slow / fast        0.892 / 0.361 ns
routing violations                    0
clk loads                             1 (clock_gate/B)
====================================  ====================

That run took 77 s of wall time on 1 core, and ``make build`` on 2 cores gave
the same netlist.
