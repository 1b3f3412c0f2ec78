.. ==============================================================================
.. failures.rst    Design failures met and their fixes
.. ==============================================================================

Design failures
===============

Each failure met while the design was built is kept here with its cause and
its fix.

1 Sequencer stepped twice a clock under d_cosim
-----------------------------------------------

The enables came one clock early and ready dropped after 16 clocks of pg low
instead of 32. The adc_bridge that fed the RTL had a band between in_low and
in_high, where it passes an unknown state, so every rising clock edge reached
Icarus as 0 to x and then x to 1, which are two positive edges. The bridges now
have one threshold at half of VLOGIC, and the enables come one clock apart.

2 Block ground current read as zero
-----------------------------------

A 0 V source in series with a block's ``gnd`` port measured nothing, because
ngspice treats ``gnd`` as the global ground in every subcircuit. Block
currents are taken at the supply and signal pins instead.
