.. ==============================================================================
.. sequencer.rst    Licora sequencer datasheet
.. ==============================================================================

Licora sequencer
================

The sequencer ``licora_seq`` (``logic/licora_seq.sv``) runs from VLOGIC on the
10 MHz system clock. It brings the regulator's blocks up one clock apart after
en, reports ready and timeout, and stops its own clock in power-down.

4 Power-down budget
-------------------

In power-down en is low and the clock keeps running at the pin, so the
sequencer draws the leakage of its cells and the switching current of the
clock gate, whose input stage still follows the clock. The figures per cell
come from ``benches/cell_leakage.sp``, one kit cell of each kind on its own
VLOGIC ammeter with the cells in their cleared state and the clock gate's
GATE low, averaged over 5 us of a transient. They were taken by
``signoff sim signoff/licora.toml cell_leakage --corner fast_hot`` (and
``--corner typ``) at commit ffd400f, on the kit's cell schematics.

The following table gives the VLOGIC current of each cell.

========================  =======================  =========  =========
Cell                      State                    typ        fast_hot
========================  =======================  =========  =========
sg13g2_dfrbp_1            cleared, clock low       0.36 nA    22.3 nA
sg13g2_nand2_1            both inputs low          0.04 nA    0.50 nA
sg13g2_inv_1              input low                0.03 nA    1.43 nA
sg13g2_buf_1              input low                0.09 nA    5.90 nA
sg13g2_lgcp_1             CLK at 10 MHz, GATE low  140 nA     318 nA
========================  =======================  =========  =========

The clock gate's current is nearly all switching. Its two internal clock
inverters and the latch's transfer gates still toggle with CLK, about 24 fF
at 10 MHz, and only 17 nA of it is leakage (CLK held low, fast_hot).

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
