.. ==============================================================================
.. sequencer.rst    Licora sequencer datasheet
.. ==============================================================================

Licora sequencer
================

The sequencer ``licora_seq`` (``logic/licora_seq.sv``) runs from VLOGIC on the
10 MHz system clock. It brings the regulator's blocks up one clock apart after
en, reports ready and timeout, and stops its own clock in power-down. Its only
clock load is the kit's latch-based clock gate ``sg13g2_lgcp_1``, which the
flow keeps (dont_touch). The routed netlist has 18 flops and 75 cells.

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

The clock gate's enable is en or busy. The raw en opens the gate, so the
synchroniser sees a rising en at the next clock edge, as it would without the
gate. Busy is high while en_sync or en_bias is set. Every other flop can only
be set at a clock at which en_s is high, which sets en_bias as well, and
every one of them clears at the clock at which en_bias clears. So, in every
state the logic can reach, busy is high exactly while any flop is not
cleared, without a wide OR whose cells would leak in power-down. When en falls the clock runs for three more
clocks, the logic clears itself synchronously, and the gate closes with
GCLK low. rst_n is the only asynchronous clear, because a short low pulse on
an asynchronous en would clear some flops and not others. rst_n must be
released while en is low, when the closed gate holds every flop's clock low,
because the flow does not time its release (a false path in the SDC).

Synthesis sees the kit cell, with ``SYNTHESIS`` defined by the flow. Icarus
and Verilator compile a behavioural latch, transparent while clk is low, and
an AND gate in its place. When en and clk rise in one time step, the order of
evaluation decides whether that edge passes the latch. The synchroniser then
takes en at this edge or at the next, the same clock of doubt that it has
without the gate.

4 Power-down budget
-------------------

In power-down en is low and the clock keeps running at the pin, so the
sequencer draws the leakage of its cells and the switching current of the
clock gate, whose input stage still follows the clock. The figures per cell
come from ``benches/cell_leakage.sp``, one kit cell of each kind on its own
VLOGIC ammeter with the cells in their cleared state and the clock gate's
GATE low, averaged over 5 us of a transient. The budget below was set from
``signoff sim signoff/licora.toml cell_leakage --corner fast_hot`` (and
``--corner typ``) at commit ffd400f, before the RTL was changed. The flop
that synthesis picked and an idle clock gate were added at commit 0f2ff0d,
whose run gave the same figures for the other cells within 0.3%. Every
figure comes from the kit's cell schematics.

The following table gives the VLOGIC current of each cell.

========================  =======================  =========  =========
Cell                      State                    typ        fast_hot
========================  =======================  =========  =========
sg13g2_dfrbp_1            cleared, clock low       0.36 nA    22.3 nA
sg13g2_dfrbpq_1           cleared, clock low       0.33 nA    20.9 nA
sg13g2_nand2_1            both inputs low          0.04 nA    0.50 nA
sg13g2_inv_1              input low                0.03 nA    1.43 nA
sg13g2_buf_1              input low                0.09 nA    5.90 nA
sg13g2_lgcp_1             CLK at 10 MHz, GATE low  140 nA     318 nA
sg13g2_lgcp_1             CLK and GATE low         0.30 nA    16.9 nA
========================  =======================  =========  =========

The clock gate's current is nearly all switching. Its two internal clock
inverters and the latch's transfer gates still toggle with CLK, about 24 fF
at 10 MHz, and only 17 nA of it is leakage at fast_hot.

The design keeps every flop cleared in power-down. The RTL needs 18 flops:
two synchronisers of two flops, four enables taken straight from flops, one
shared six-bit counter, a two-bit pg-high count, ready and timeout. The
following table sums the budget at fast_hot, with the gate count estimated
before synthesis.

============================================  =====  ==========  =========
Item                                          Count  Each        Total
============================================  =====  ==========  =========
sg13g2_lgcp_1, clocked                        1      318 nA      318 nA
flops, cleared                                18     22.3 nA     402 nA
gates, NAND to buffer class                   30     0.5-5.9 nA  60 nA
clock tree buffers behind the gate            4      5.9 nA      24 nA
sequencer, estimated                                             0.80 uA
============================================  =====  ==========  =========

The architecture allows the routed sequencer 0.4 uA at fast_hot, so the
estimate misses that share by 0.4 uA. The clock gate alone takes 0.32 uA of
it, and the flops another 0.40 uA. Together with the 0.056 uA of the analog
blocks and the four output buffers, power-down is estimated at 0.86 uA
against the 1 uA limit, so the limit holds with 0.14 uA of margin instead of
the planned 0.5 uA.

The powerdown bench runs the routed netlist of section 5 at transistor level,
as kit cells from the kit's SPICE library, with the bench clock running, rst_n
released at 1.5 us and en low. The sequencer's VLOGIC pin has its own 0 V
ammeter, and seq_ua is the current through it, a part of ipd_ua. Both are
averaged over the last 5 us of a 20 us transient. The following table gives
the figures from ``signoff sim signoff/licora.toml powerdown --corner
fast_hot`` (and ``--corner typ``) at commit e37d14d, on the schematic
regulator with the drawn core extracted and the routed sequencer.

========================================  =========  =========  =========
Figure                                    typ        fast_hot   Limit
========================================  =========  =========  =========
ipd_ua, every supply                      0.153 uA   0.941 uA   1 uA
seq_ua, sequencer from VLOGIC             0.150 uA   0.885 uA
highest gated clock (GCLK)                0.08 mV    0.09 mV
========================================  =========  =========  =========

The limit holds at fast_hot, with 0.059 uA of margin. At typical the clock
gate's switching is nearly all of the sequencer's current. The sequencer takes
0.885 uA of the power-down current there, against the 0.4 uA that the
architecture allows it, so that share is missed. The routed netlist has fewer
gates than the estimate above but the same 18 flops, as sg13g2_dfrbpq_1 at
20.9 nA each. Its clock gate (318 nA) and flops (376 nA) alone take 0.69 uA,
so no choice of the remaining 56 cells can bring the sequencer to 0.4 uA
with the clock running at the pin. The cells were cut as far as section 3
and the flow's settings describe (``doc/failures.rst``, entries 49 and 52).

5 Flow
------

``logic/flow/run.sh FOLDER`` runs Yosys (read_slang) and the kit's stock
OpenROAD flow on ``licora_seq`` into FOLDER, on ``NUM_CORES`` cores given by
the caller. ``make build`` runs it into ``build/seq/flow`` and
``make seq`` prints its figures. The script fails on any flow error, and
unless clk drives the clock gate's CLK pin alone, the gate is still
dont_touch and on VDD and VSS in the routed design. The following table gives
the settings in ``logic/flow/config.mk`` and ``logic/flow/constraint.sdc``.

=======================  ============================================================
Setting                  Value
=======================  ============================================================
clock                    100 ns on clk, 0.5 ns setup uncertainty
derate                   0.95 early, 1.05 late
corners                  slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty
false paths              from en and rst_n, with the reason in the SDC
pg, outputs              20 ns input and output delay, 20 fF output load
clock gate               instance clock_gate, dont_touch from floorplan on
clock tree               sg13g2_buf_1 only, clusters of 8, buffers 100 um apart
ports                    not buffered, the outputs drive the regulator's kit buffers
repair margins           0.1 ns setup and hold
fill                     sg13g2_fill_1 and sg13g2_fill_2, no decap cells
router seed              OR_SEED 7
=======================  ============================================================

The flow's figures are given in the following table, from
``signoff sim signoff/licora.toml flow --corner typ`` at commit 51608f4.
Slack is the worst with the derate, after routing with extracted parasitics.

================================  ============
Figure                            Value
================================  ============
cells, fill excluded              75
flops (sg13g2_dfrbpq_1)           18
buffers, clock tree and repair    6
cell area                         1404 um2
setup slack, slow / fast          78.46 / 79.08 ns
hold slack, slow / fast           0.291 / 0.122 ns
routing violations                0
clk loads                         1 (clock_gate/CLK)
================================  ============

That run took 69 s of wall time on 3 cores, and ``make build`` gave the same
netlist.
