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

3 Shifter powered up the wrong way
----------------------------------

Without VLOGIC both input devices of the shifter are off, and stray
capacitance decided the latch. At slow_cold on both VIN ramps, and at fast_hot
on the 1 us ramp, ``out`` came up near 3.1 V. A 37 fF cap_cmim from VIN to
``latch_b`` now sets the latch as VIN rises, together with the size asymmetry of
the latch and the keeper.

4 Shifter output lifted near 0.1 V of VIN
-----------------------------------------

``out`` reached 74 mV at fast_hot on the 10 ms ramp while VIN was near 0.1 V and
the output inverter had no gain. The output NMOS is now four times the PMOS, and
a hold NMOS gated by ``out_b`` keeps ``out`` low, which gave 43 mV at worst.

5 Soft-start switch pins swapped
--------------------------------

The series NMOS of the soft-start had its gate and source pins exchanged, so
``vref_ss`` never rose. The soft-start bench showed it, and the pin order was
corrected.

6 Power-good slow at small overdrive
------------------------------------

The window comparators needed about 2.9 mV of overdrive on a ramp and took
0.7 us for a large step, because a 0.7 pF gain-stage gate loaded the first
stage. A small gain device at the load's W/L and a 0.75 uA tail fixed both.

7 Window current while disabled
-------------------------------

With amp_off high the first-stage output floated and turned the gain device on
against its pull-up, for 98 nA at fast_hot. A clamp to ground on that node
removes it.

8 Window tail current moved with VIN
------------------------------------

The tail current fell 5.2% from 3.3 V to 1.6 V, because the drain of the nbias
mirror moved with VIN. A cascode whose gate is on VLOGIC holds it within 0.8%.

9 Window input pair at the edge of saturation
---------------------------------------------

At sf, 85 C and 1.6 V the input pair had 125 mV against a 121 mV saturation
voltage, and the assert points moved in by 0.33%. Wider loads, with the
overdrive cut from 0.25 V to 0.2 V, leave 80 mV of margin.

10 Output rose during a fast VIN ramp
-------------------------------------

With VLOGIC absent and VIN ramped in 1 us, VOUT reached 0.31 V at fast_hot. Cc
and the pass device's drain capacitance held the pass gate below VIN while the
2 um gate pull-up lagged, so the pass device conducted. A 20 um pull-up keeps
VOUT at 67 to 80 mV on that ramp.

11 Wake-up overshoot at fast_hot
--------------------------------

At fast_hot the output overshot by 137 mV on wake-up, although the amplifier
alone, with an ideal ladder, gave none. The input pair's gate capacitance on fb,
behind the ladder's 100 kOhm, made fb lag VOUT by some 50 ns, and the boosted
gate moved VOUT faster than that. A 0.5 pF cap_cmim from vout to fb lets fb
follow VOUT and removes the overshoot. Of 0.5, 1 and 2 pF tried at fast_hot,
the larger values also slowed the wake-up.

12 Operating point with the regulator off
-----------------------------------------

The stability bench at fast_hot and 10 mA read a loop gain of -125 dB. The
operating point had failed and ngspice's transient fallback left the shifters
off and VOUT at -3.9 V under the current load. The benches that start from an
operating point now give nodesets for VOUT, fb and the shifted enables.

13 Enables lifted during a VIN ramp without VLOGIC
-------------------------------------------------

With VLOGIC absent, pass_on and amp_on rose to 0.42 V at fast_hot and 0.65 V
at slow_cold on the 1 us VIN ramp, and pass_on and bias_on to 0.34 and 0.30 V
at slow_cold on the 10 ms ramp. Until the shifter's output NMOS conducts, near
VIN of 0.6 to 0.9 V, its output is a capacitive divider: pass_on carries about
21 fF to VIN (mostly the pass gate pull-up) against 6 fF to ground. On the slow
ramp the amplifier's bias kick capacitor also fed about 0.4 nA into bias_on at
-20 C. A 216 fF cap_cmim from each shifter output to ground divides the coupling
down, and a 150 fF lift capacitor holds latch_b at 0.87 of VIN so the output
NMOS conducts earlier. The output PMOS was widened to 4 um so that the bias_on
edge, now loaded, still kicks the amplifier's bias. Every enable now stays
below 56 mV.

14 Amplifier sinks in triode
----------------------------

The first cascode-bias diode of the amplifier was too wide, so the fold nodes
sat at 0.12 V and the sinks left saturation. A diode of W/L 0.25 puts the fold
nodes at 0.19 to 0.25 V.

15 Amplifier offset too large
-----------------------------

Three sigma of offset was about 15 mV at the output, mostly from 40 um2 sinks
and an input pair at L 0.5 um, against a 12 mV budget. Sinks of 96 um2 and a
pair at L 0.7 um give 7 mV.

16 Amplifier tail current moved with VIN
----------------------------------------

The tail current moved 6.7% between 1.6 and 3.3 V, because the master NMOS
drain followed VIN and the L 1 um PMOS mirrors added to it. A cascode on the
master, biased from the ibias pin, and L 2 um mirrors bring it to 2.2%.

17 Slew boost at the wrong threshold
------------------------------------

The boost threshold sat at 0 mV of error, because the detector pair's skew and
its reference ratio did not agree. With a strong-inversion detector it reached
40 uA only at 150 to 190 mV. A 1:3 skew, a reference at 40% of the detector
tail and a weak-inversion detector at 2 uA place it at 32 to 42 mV.

18 False boost at start-up
--------------------------

The tail started before the sinks, the common source overshot to 1.0 V and
coupled inp, behind 100 kOhm, about 100 mV negative. The tail bias now comes
from the sink line, so it cannot start first.

19 Amplifier operating points that ngspice could not find
---------------------------------------------------------

With an ideal 1 uA source into the ibias pin's resistor, ngspice converged to
ibias near -1e17 V while the amplifier was off. An NMOS clamp across the
resistor, off in operation, bounds the pin. With amp_off high the load mirror
node floated and the operating point failed at slow_cold, so it is now pulled
to VIN while the amplifier is off.

20 Sinks held off until amp_on
------------------------------

A cascoded sink diode made the sink line wait for the NMOS cascode line, which
amp_off switches, so the sinks could not start with the bias. A simple diode
replaces it.

21 Limit settling read as unsettled
-----------------------------------

The short bench gave no settling time with the short applied in regulation.
Its window ended at the release edge, where the switch was already partly open,
so the last sample lay outside the band. The window now stops 20 ns before the
release.

22 Thick-oxide marker too narrow on the tap rings
-------------------------------------------------

KLayout reported TGO.f (ThickGateOx width 0.86 um) along the first ntap ring
of the drawn core. Magic grows the thick-oxide layer 0.27 um around every HV
diffusion, which gives 0.84 um over a ring diffusion at its minimum width of
0.3 um. The rings are drawn with 0.4 um of diffusion.

23 Small metal pieces and notches in the current limit
------------------------------------------------------

The first drawing of the current limit broke M2.d and M4.d (minimum area), M1.a
and M1.b. The VIN strips of the 0.5 um clamp units carried one via and no
wire, the via stacks had no Metal4 pad of their own, and two Metal1 joints left
a notch or a 0.01 um step beside a gate bar. The strips now run 0.9 um down
on Metal2, every stack has its Metal4 pad, and the joints cover the bar ends.

24 Pass gate shorted to VIN in the drawn core
---------------------------------------------

LVS found vin and gate shorted. The clamps' Metal2 gate line ran on to the pass
gate line straight across the pull-up's source strips, and overlapping metal
of one layer raises no DRC error. The pull-up drains and the gate line now
meet the pass gate line on Metal3 over the pull-up.

25 Floating dummy in the nbias row
----------------------------------

LVS counted one NMOS more in the layout than in the schematic. The inner strip
of the dummy right of the nbias unit had no via to the ground bar, so the dummy
was not shorted and stayed in the netlist. Both strips of every dummy now go
to ground.

26 Pass fingers kept apart in the extracted core
------------------------------------------------

The extraction by ``signoff extract`` keeps every finger of the pass array as
its own device, so the extracted core holds 1081 transistors instead of a few
merged ones. Each regulator bench on the extracted core therefore simulates
about a thousand more devices than on the schematic. One run of
``signoff sim signoff/licora.toml wakeup --corner typ`` took 692 s on the
extracted core against 38 s with ``--schematic``, with the same figures
(wake-up 3.007 us against 3.020 us). ``layout/merge_fingers.py`` now merges
fingers of one model, length and finger width between the same nets, adding
their widths, finger counts and junctions, and signoff takes the result as the
core's extracted netlist. The core then holds 18 devices, and the same run
takes 35 s with a wake-up of 3.007 us.

27 First point of the line sweep lost on the extracted core
-----------------------------------------------------------

With the extracted core, ``signoff sim signoff/licora.toml line --corner typ``
printed an output of -3.92 V at 1.6 V. The operating point of the sweep's first
point failed gmin and source stepping, and the sweep converged from 1.65 V on,
at 1.1999 V. The same bench on the schematic at typical, and on the extracted
core at slow_cold (the corner of line_regulation), gives 1.1999 V at 1.6 V.
Magic gives one dummy of the core the whole remaining source diffusion of
VIN (373 um2, 3.2 mm of perimeter), which was suspected first. The cause was
the same as in the stability bench (entry 30): with no starting value for
vref_ss the operating point fell into the state with the shifters off. The
shared nodesets now start vref_ss at 0.6 V, and the first point reads 1.1999 V
at typical.

28 Power-down current judged as not measured
--------------------------------------------

``make corners CORNER=slow_cold`` failed the power-down row on 3.8e-05 uA
(38 pA) against 1 uA. The figure is printed in uA, but a value so far below a
lone maximum is taken by signoff as one that lacks its unit's prefix. The
powerdown bench now lists ipd_ua in ``as_printed``.

29 Wake-up overshoot judged as not measured
-------------------------------------------

At the crossing of the slow process with 85 C and 1.6 V the wake-up overshoot
was 0.0073 mV against 60 mV, and signoff again took it for a figure without its
unit's prefix. The wakeup bench now lists overshoot_mv in ``as_printed``.

30 No operating point for the loop gain at fast, cold and 3.3 V
---------------------------------------------------------------

At the crossing of the fast process with -20 C and 3.3 V, the stability bench
at 10 mA found no operating point. Dynamic gmin, true gmin and source stepping
all failed, ngspice went on from a transient operating point, and the loop
gain came out at 2.5e-4 and negative at 10 Hz, so no phase margin was
measured. The 0.1 and 1 mA runs at the same crossing gave 67.6 and 83.5
degrees. The operating point had the shifters off and VOUT at -3.6 V, held
there by the ideal 10 mA sink. A starting value for vref_ss mended it on the
schematic but not with the extracted core, where one gate starting value in
three converged. The bench's load now draws its current only above about
0.9 V, as the island's logic would, so the state with VOUT negative no longer
exists. It gives 86.9 degrees at that crossing and the same margins as before
at the three corners.

31 Power-up run stopped at cold and 3.3 V
-----------------------------------------

With VLOGIC absent and VIN ramping to 3.3 V in 10 ms at -20 C, the powerup
bench stopped with a timestep too small at 1.7 ms, at node net1 of the kit's
buffer xbuf_bias. Both samples failed on the fast process and one of two on
the slow process, while the 1 us ramp ran. The buffer's inner node floats
with no supply, and the solver lost its timestep on it. A shunt of 10 or
1 TOhm on every node, and trapezoidal integration, each mended some of the
failing runs and not others. The cause was the step size: ngspice took steps
of up to 0.4 ms on the 10 ms ramp. The step is now held to a thousandth of the
ramp, with no other option, and all 18 runs at the corners and 32 at the
crossings go to the end, with figures within 1 mV of their values before.

32 Regulation samples with every supply at 0 V
----------------------------------------------

With the extracted core, two of the 20 mismatch samples of the regulation
bench at slow_cold and 1.6 V gave an output of -0.91 V and power-good near
0 V. Gmin and source stepping failed on nodes that float while a block is off,
and ngspice's transient fallback returned a point with every supply still at
0 V while it reported success. The DC and AC benches now set ``rshunt`` and
draw their load through ``benches/island_load.spice``, which takes its current
only once VOUT is up. With 10 TOhm all 120 regulation runs converged, but the
loop gain at the crossing ss, -20 C, 1.6 V with VLOGIC at 1.32 V fell into the
same state later. 100 GOhm, still a hundred times the highest node impedance
of the enabled circuit, converges at every corner, sample and crossing, and
moves no figure by more than 0.01%.

33 Diodes across the nulling resistor as a rise detector
--------------------------------------------------------

Two PMOS diodes across Rz were tried, so that a fast output rise would reach
the pass gate through Cc without the 30 ns lag of Rz. The peak after a short
opened did not move (1.62 V at typical in a design deck with the enables held
high, schematic). The node behind Cc follows VOUT, and the diode threshold of
about 0.6 V takes up the whole 0.6 V rise, so Cc delivers almost no charge. The
diodes were removed, and a detector with its own capacitor and gain took their
place.

34 Pull-up boost drove the pass gate to VIN
-------------------------------------------

With the pull-up boost fed straight from VIN, the load release from 10 to
0.1 mA at fast_hot swung the output between 1.03 and 1.28 V with a period near
1 us (same design deck). At light load VOUT sheds its excess at only
0.33 V/us, so the boost kept pushing until the gate reached VIN and the pass
was off, and the 4 uA of the amplifier then took about 2 us to bring it back.
The pull-ups now draw through a copy of 30 pass units whose gate is the pass
gate, which passes only a few uA near the light-load gate level. The trough
after the release rose to 1.16 V.

35 Lid turned the pull-up into a sink
-------------------------------------

The first lid also fed the pull-up's diode. With the lid starved, the mirror
pulled the diode node 1.5 V below VIN, and the output PMOS conducted from the
gate back into the lid node and down through the diode, about 8 uA against the
amplifier's 4 uA. The gate stuck 0.44 V below VIN and the output stayed at
1.6 V after a short opened. The diodes now sit on VIN and only the output
devices draw through the lid.

36 Feedforward push overcorrected
---------------------------------

A pull-up ratio of 3 in the rising half of the input feedforward lowered the
peak after a 1.6 to 3.3 V input step only from 1.50 to 1.43 V at fast_hot and
left a trough of 0.98 to 0.99 V after the ramp at typical and fast_hot, because
the push lasts the whole ramp. The ratio is back to 1.

37 Fast-event rows still missed
-------------------------------

The fast paths lowered most peaks but did not bring the output within 1.0 to
1.26 V. The attempts are listed below with the figure each gave, the first
three from the design decks of entries 33 to 35 (enables held high, no
sequencer, schematic) and the last from ``signoff sim`` on the fast-event,
short and wake-up benches (schematic, typ, slow_cold and fast_hot).

The following table lists the attempts at typical, or at the corner named.

====================================  ============  ============  ============  ============
Event                                 no paths      Rz diodes     direct pull   with lid
====================================  ============  ============  ============  ============
short opens at 0.1 mA, peak           1.62 V        1.62 V        1.49 V        1.53 V
load 10 to 0.1 mA, peak               1.54 V        1.54 V        1.28 V        1.30 V
load 10 to 0.1 mA, fast_hot trough    1.19 V        1.19 V        1.03 V        1.16 V
load 0.1 to 10 mA, trough             0.95 V        0.95 V        1.04 V        0.95 V
VIN 1.6 to 3.3 V, 0.1 mA, peak        2.42 V        not run       not run       1.54 V
VIN 3.3 to 1.6 V, 0.1 mA, trough      0.84 V        not run       not run       0.97 V
====================================  ============  ============  ============  ============

The direct pull-ups met the load step at typical only because the relay of
entry 34 held the gate low. The last column is the committed design, whose
figures at every corner are the following.

====================================  ============  ============  ============
Figure                                typ           slow_cold     fast_hot
====================================  ============  ============  ============
short release peak                    1.553 V       1.554 V       1.681 V
short release excursions              3             2 to 3        3
load 0.1 to 10 mA trough              0.955 V       0.972 V       0.927 V
load 0.1 to 10 mA excursions          2             1             3
load 10 to 0.1 mA peak                1.300 V       1.298 V       1.312 V
load 10 to 0.1 mA excursions          3             3             3
load 0.5 to 5 mA trough               1.073 V       1.084 V       1.059 V
load 5 to 0.5 mA peak                 1.265 V       1.265 V       1.265 V
load 5 to 0.5 mA excursions           2             2             2
VIN rise peak, 0.1 / 10 mA            1.538 / 1.368 V  1.592 / 1.362 V  1.495 / 1.374 V
VIN rise excursions, 0.1 / 10 mA      2 / 1         2 / 1         2 / 2
VIN fall trough, 0.1 / 10 mA          0.965 / 0.969 V  0.911 / 0.919 V  1.080 / 1.053 V
VIN fall peak, 0.1 mA                 1.278 V       1.251 V       1.204 V
VIN fall excursions, 0.1 mA           3             2             1
wake-up into 0.1 mA, overshoot        5.4 mV        0.0 mV        86.7 mV
wake-up into 0.1 mA, excursions       1             1             3
====================================  ============  ============  ============

Two causes remain. The rise detector reached the pass gate about 20 ns after
the output started to rise, while the output passes 1.26 V within 10 ns of a
short opening, so its charge came too late. With the longer input mirror of
entry 38 it is slower still, and the short's release peaks as it did without
the fast paths. The lid, which stopped the relay
of entry 34, also weakens the pull-up boost near the light-load gate level,
which is where the load release, the input rise and the light-load wake-up
need it. The wake-up into 0.1 mA at fast_hot overshoots more than the 72 mV
measured before the fast paths.

38 Rise detector put current on the gate at rest
------------------------------------------------

Regulation with 20 mismatch samples at 3.3 V gave outputs of 1.12 to 1.18 V in
six samples at each corner, and one sample at slow_cold and 1.6 V found no
operating point. The unity copy of the detector's input diode (L 1 um) sat at
3.3 V of drain against 0.45 V on the diode, so channel-length modulation and
about 10% of mismatch brought it up to the 1.45 uA replica, and the gain of
160 pulled the gate down until the sink boost balanced it. Input devices of
W 8 um and L 4 um bring all 120 samples to 1.1948 to 1.2047 V. The detector
input is slower with them.

39 Output shunt conducted too late after a short opened
-------------------------------------------------------

The rise detector now drives an NMOS shunt on VOUT (ratio 1000) instead of
the pass gate. Its diode node rests at ground and needs about 0.6 V more for
27 mA, so with 4 pF into a node of 6 pF, VOUT had to rise about 0.9 V before
the shunt took the current. The node was therefore held near conduction while
the current limit acted. The attempts are listed below, each from a design
deck with the enables held high, a 2 us short to 0.6 V at 0.1 mA and the
schematic, peak after the release at typ, slow_cold and fast_hot.

======================================================  ========  =========  ========
Node held during the short                              typ       slow_cold  fast_hot
======================================================  ========  =========  ========
25 uA from VIN against a 20 uA dead zone                1.548 V   1.478 V    1.648 V
1 uA from VIN, gate pull-up from the shunt current      1.302 V   1.325 V    1.404 V
follower at 1 uA a unit behind an NMOS switch           1.347 V   1.421 V    1.352 V
1.5 uA from VIN behind a PMOS switch                    1.311 V   1.334 V    1.267 V
follower at 0.02 uA a unit behind a PMOS switch, 8 pF   1.278 V   1.252 V    1.297 V
======================================================  ========  =========  ========

The last two rows include the keeper of entry 41. A current into the node kept
the shunt on after the release. The shunt then
held VOUT near 0.9 V while the amplifier, which read a low output, pulled the
gate down, and VOUT jumped when the current stopped. The first one also took
19 mA of the short at typical. The follower behind an NMOS switch had no
headroom at 1.6 V. The follower of the last row stops sourcing once VOUT lifts
the node, and holds the shunt near 20 uA during the short, so the short's
current moves by less than 0.1 mA. While the limit acts, the dead zone falls
to 1 V/us, so the shunt also slows the recovery after the release.

40 Gate pull-up latched the output low
--------------------------------------

The pull-up that lifts the pass gate after a release copies the shunt diode
current and subtracts a replica. With 3 uA held in the node against a 2 uA
replica, the copy lifted the gate during the short, and the output stayed at
0.90 V after the release at typical and at 0 V from the start at fast_hot. A
0.5 uA replica with a ratio of 32 left the output at 0.28 V at typical and at
0 V at fast_hot. The replica is now 2 uA, 100 times the 0.02 uA that the
follower leaves in the diode, and the path is switched off whenever the limit
does not act.

41 Held boost cut lost an operating point
-----------------------------------------

A keeper held boost_cut high while fb stayed more than about 37 mV below the
reference, from the otherwise unused half of the pull-up detector, so the sink
boost stayed cut through the recovery. It lowered the peak after a release to
1.271, 1.256 and 1.299 V in the design deck. The regulation bench, however,
found no operating point in sample 9 at slow_cold and 1.6 V (VOUT -0.77 V at
0.1 mA), also with nodesets on boost_cut and its inverse. The keeper was
removed, which gives 1.291, 1.242 and 1.327 V in the same deck.

42 fb lagged VOUT after a short
-------------------------------

During a short fb sits near 0.3 V. As VOUT came back, fb lagged behind half of
VOUT by 20 mV or more with the 0.5 pF of entry 11, and the pull-up boost
started late. A 1 pF capacitor from vout to fb changed the typical figures of
the design decks as follows: peak after a release 1.320 to 1.295 V, peak after
the 10 to 0.1 mA release 1.280 to 1.270 V, peak after the input rise 1.379 to
1.351 V, and trough of the 0.1 to 10 mA step 0.958 to 0.976 V. The wake-up
takes 3.15, 3.53 and 2.84 us at typ, slow_cold and fast_hot (3.02, 3.41 and
2.75 us before the fast paths).

43 Pull-up boost relayed at 10 mA
---------------------------------

With the lid of entry 34 removed, the pull-up boost at ratio 16 (about 40
times gm1) relayed with the sink boost while VIN rose at 10 mA. The output
swung between 1.12 and 1.34 V with a period near 0.2 us, and the input-step
bench counted 16 and 27 excursions at typ and slow_cold. The shunt-driven gate
pull-up had also been on outside limit events and added a 60 ns relay of its
own, so it now works only while the limit acts. The following table gives the
design-deck figures for three boost ratios at typ, slow_cold and fast_hot.

========  ===================================  ===================================
Ratio     10 to 0.1 mA release, peak           VIN rise at 10 mA, trough
========  ===================================  ===================================
16        1.269 / 1.272 / 1.265 V              1.17 / 1.12 / 1.18 V, relaying
8         1.271 / 1.280 / 1.273 V              1.19 / 1.20 / 1.18 V
4         1.297 / 1.312 / 1.298 V              1.19 / 1.20 / 1.19 V
========  ===================================  ===================================

Ratio 8 was kept. The light-load wake-up no longer overshoots (0.06 mV at
fast_hot), since nothing now limits the pull-up near the light-load gate level.

44 Fast-event rows still missed after the output shunt
------------------------------------------------------

The shunt, the boosts of entry 43 and the feedforward of entry 42 met every
wake-up row and the 5 to 0.5 mA release, and lowered the other peaks, but
left the rows below missed. The figures come from ``signoff sim`` on the
short and fast-event benches (schematic) and are given at typ, slow_cold and
fast_hot.

================================  ===================================  ============================
Row                               Figure                               Attempts
================================  ===================================  ============================
short_release_peak                1.296 / 1.243 / 1.330 V              entries 37 to 41
short_release_excursions          3 / 2 / 5                            entries 37 and 39
fast_load_step_trough (10 mA)     0.976 / 0.992 / 0.950 V              entries 37 and 42
fast_load_release_peak (10 mA)    1.274 / 1.281 / 1.279 V              entries 37, 42 and 43
fast_load_step_excursions         1 / 1 / 2 (10 mA)                    entry 37
fast_load_release_excursions      2 / 2 / 3 (10 mA)                    entries 37 and 43
fast_line_rise_peak (0.1 mA)      1.348 / 1.339 / 1.357 V              entries 36, 37, 42 and 43
fast_line_rise_peak (10 mA)       1.343 / 1.335 / 1.349 V              entries 36, 37, 42 and 43
fast_line_fall_trough (0.1 mA)    0.976 / 0.933 / 1.084 V              entries 37 and 42
fast_line_fall_trough (10 mA)     0.989 / 0.955 / 1.056 V              entries 37 and 42
fast_line_rise_excursions         2 / 3 / 2 (0.1 mA)                   entries 37 and 43
fast_line_fall_excursions         2 / 1 / 1 (0.1 mA)                   entry 37
================================  ===================================  ============================

Two further attempts gave nothing. A level hold, in which the pull-up
detector also fed the shunt diode (ratios 4 and 12), left the 10 to 0.1 mA
release at 1.278 V at typical, because the 40 uA dead zone took most of its
current. A feedforward push of ratio 2 left the
input-rise peak at 1.347 V and lowered the trough after the ramp from 1.05 to
1.02 V.

Three causes remain. The skewed detectors of both boosts start from a node at
ground that their few tens of nA take 0.1 to 0.5 us to lift, so each boost
acts well after VOUT has crossed its threshold. After a short, VOUT reaches
1.2 V with the gate still 50 to 80 mV short of the light-load level, and the
pull-up boost then takes 0.2 us to close it. The input rise lifts VOUT at
about 1.2 V/us, below the shunt's dead zone, in the first 0.1 us, before the
feedforward has lifted its own input node.

45 Held boost cut lost operating points again
--------------------------------------------

The keeper of entry 41 was tried again with the load of
``benches/island_load.spice`` and ``rshunt`` in the DC benches. The regulation
bench with 20 mismatch samples (``signoff sim``, extracted core) converged at
every sample at 1.6 V, but at 3.3 V it lost the first operating point in 14 of
the 40 samples at typ and fast_hot. Gmin and source stepping failed, and the
transient fallback returned its point with every supply near 0 V, so VOUT read
-0.05 V at 0.1 mA while the later points of the sweep converged at 1.196 V.
Nodesets on boost_cut, its inverse and the keeper nodes, 1000 Newton
iterations and 200 gmin and source steps did not help in sample 1 at
fast_hot. The keeper was removed again, so the sink boost is still released as
soon as the limit lets go.

46 Feedforward and pull-up boost leaked at fast_hot
---------------------------------------------------

The power-down current at fast_hot rose from 0.061 to 0.091 uA with the fast
paths, and the output moved by 0.33 mV between 1.6 and 3.3 V at 10 mA
(0.028 %, against 0.0023 % before them). Runs of the power-down and line decks
at fast_hot with parts of the amplifier removed traced both to leakage that
the fast paths multiply. In power-down, ff_in floated up on the leakage of
xff_cg, and xff_rcopy drew ten times that from VIN (30 nA). In operation, the
leakage of xup_mirror and xff_rcopy reached the gate through the pull-up
boost and the feedforward push, and grew with VIN. A switch now grounds ff_in
while the amplifier is off. A source of 0.25 uA from bias_p into each PMOS
diode takes up the leakage at rest and leaves the diodes at VIN. With these,
``signoff sim`` (extracted core) gives 0.0558 uA in power-down and 0.0023 %
of line shift at fast_hot.

47 Gate pull-up too weak after a short opened
---------------------------------------------

After a short opens, the shunt current reaches the pass gate through the
pull-up of entry 40 only while the limit flag lasts, and at ratio 32 it closed
too little of the gate before VOUT passed 1.26 V. Two ways of lifting the gate
harder during the recovery were tried in a design deck (enables held high, a
2 us short to 0.6 V at 0.1 mA, schematic). The following table gives the peak
after the release at typ, slow_cold and fast_hot.

==============================================  ========  =========  ========
Design                                          typ       slow_cold  fast_hot
==============================================  ========  =========  ========
gate pull-up ratio 32 (before)                  1.291 V   1.242 V    1.327 V
pull-up boost 16 more behind a cut_b switch     1.288 V   not run    1.330 V
gate pull-up ratio 96                           1.239 V   1.229 V    1.299 V
gate pull-up ratio 192                          1.226 V   1.230 V    1.280 V
gate pull-up ratio 384                          1.243 V   1.212 V    1.278 V
==============================================  ========  =========  ========

The switched pull-up boost left VOUT at 1.166 V at the end of the fast_hot run
and was dropped. Ratio 384 gained nothing at fast_hot and lost at typ, so
ratio 192 was kept. ``signoff sim`` on every bench at the three corners
(extracted core) gives a release peak of 1.240, 1.227 and 1.287 V with 2, 2
and 3 excursions, and leaves every other row's figure within 1.1 mV, 0.1 dB,
0.1 degree or 0.01 us of the run before it. Its leakage at rest moves VOUT by
less than 0.1 mV at fast_hot. The fast_hot peak is still missed, because there
the gate pull-up gains less at each step of its ratio.

48 Layout fault refused by its own build
----------------------------------------

Once the regulator took the merged netlist of the core, the layout fault's
build remade that netlist too. ``signoff extract`` refuses a layout that does
not match its schematic, so the planted slip stopped the build and was not
counted as caught. The fault's build now remakes only the GDS, and LVS in
``signoff run signoff/core.toml`` catches the slip as before.

49 Clocked clock gate above the sequencer's power-down share
------------------------------------------------------------

The cell leakage deck at fast_hot gave 318 nA for sg13g2_lgcp_1 with its CLK
running at 10 MHz and GATE low, against 17 nA with CLK held low. Its two
internal clock inverters and the latch's transfer gates still switch about
24 fF on every cycle. With 18 flops at 21 to 22 nA each, the routed sequencer
can't stay within its 0.4 uA share at fast_hot. The cells around the flops
were cut instead (entry 52), so the 1 uA limit holds with less margin than
planned.

50 Hold repair stopped at the clock gate's enable
-------------------------------------------------

The first flow run stopped in clock tree synthesis with RSZ-3009. A 0.5 ns
clock uncertainty in the SDC applied to hold as well, so every flop and the
clock gate's GATE pin missed hold by up to 0.36 ns, and the resizer can't
insert a buffer on a net into a dont_touch instance. The uncertainty now
applies to setup only, and hold closes at 0.12 ns with the 0.1 ns margin.

51 Clock gate without supply pins in the routed netlist
-------------------------------------------------------

The netlist converter found the clock gate's VDD and VSS unconnected.
global_connect skips a dont_touch instance (ODB-0383), and the instance was
marked before the power grid was built. A hook after the power grid lifts
the flag for the connection and sets it again, and the flow's check fails if
the gate is not on VDD and VSS.

52 Routed sequencer above the power-down limit
----------------------------------------------

The first routed netlist drew 1.12 uA from VLOGIC at fast_hot, and power-down
read 1.18 uA against 1 uA. Beside the clock gate and the flops (0.69 uA), five
sg13g2_buf_4 in the clock tree drew 105 nA, nine port buffers 53 nA, and the
18-input OR of the gate's enable and the counter's comparators about 240 nA
of gates. Area mapping in ABC gave more NAND cells and more leakage (325 nA
of gates against 243 nA). The clock tree now takes sg13g2_buf_1 only, the
ports are left unbuffered, busy is taken from en_sync and en_bias alone, and
the pg-low count runs up to a full count from 32, so only two comparisons
remain. ``signoff sim signoff/licora.toml powerdown --corner fast_hot`` at
commit e37d14d gives 0.885 uA for the sequencer and 0.941 uA in all, within
the limit.

53 Power-down bench stopped at a clock edge at typ
--------------------------------------------------

With the routed sequencer at transistor level, the power-down bench at typ
stopped at 2.35 us, a rising clock edge, with the timestep too small at the
input's wiring node. Tighter tolerances, trapezoidal integration, first-order
Gear and more iterations per step all stopped at the same edge. With the
step held to 5 ns instead of 50 ns the run goes through, at about 9 to 11
minutes of CPU a corner.

54 Boost threshold found on the enables' kick
---------------------------------------------

The model's amplifier deck first took the start of the reference ramp as the
first time the input passed 5 mV. The bias kick capacitors couple the enable
edges into the reference input through its 1 kOhm source, so that crossing
came at 0.2 us, long before the ramp, and the boost threshold was read as
0.3 mV. The ramp is now found back from its top, where the input is last
below 5 mV.

55 Model gate arrived early on a ramp-fitted boost
--------------------------------------------------

The model's amplifier deck first found the boost on a linear ramp of the
reference input at 0.3 V/us, with the feedback input at ground and the bias
settled, where the boost rose from 10 % to 90 % between 0.10 and 0.21 V of
error. The model's gate then fell at the boost current over a gate
capacitance fitted from a step, and its output left ground 0.24 us after
ss_run at typical against the transistors' 0.42 us, with a wake-up of 3.28 us
against 3.13 us. In a wake-up the bias lines are still settling when ss_run
rises, and the gate stalls until the error nears 0.33 V. The gate-free copy
now runs the divider's soft-start with the enables one clock apart, and the
model counts t_travel from the boost threshold to conduction as fitted
there. The held copy's inputs start at 0.25 V, where they sit while VOUT
rises, and its reference input rises through the soft-start's own 100 kOhm
and 5 pF. The model's output now leaves ground at 0.375 us, and ``make
model`` gives 3.23 us against 3.13 us (3.3 %) at typical.

56 Boost held off in the amplifier deck at fast_hot
---------------------------------------------------

With VIN applied at full from the start of the amplifier deck, boost_cut
powered up near VIN while the bias was off. After en_bias its 0.2 uA hold
took about 0.8 us to pull it down, so the boost stayed cut and the fitted
dead time read 0.90 us at fast_hot against the transistors' 0.28 us. The
deck's supplies and reference now ramp up in 1 us as in the fixture, and the
enables follow 1.2 us later, which gives 0.24 us.

57 Model output slow after the gate arrives
-------------------------------------------

Between 20 and 80 % of its final value the model's output rises at 0.77 to
0.82 V/us against the transistors' 1.20 to 1.22 V/us, since its loop pole is
fitted at the 5 mA operating point (0.33 to 0.36 MHz) and the boost adds
little once the error is below its threshold. The wake-up errors of 3.3, 1.3
and 6.9 % at typ, slow_cold and fast_hot meet the 15 % limit, so the pole was
left at its small-signal fit, and the difference is kept in
``doc/model.rst``.

58 Verilator refused a comment in the sequencer's pin wrapper
-------------------------------------------------------------

Verilator stopped with BADVLTPRAGMA on the wrapper that gives the sequencer
one input vector and one output vector. A comment that began with the word
"Verilator" was read as a ``/*verilator ...*/`` directive. The comment now
begins with another word, and the wrapper builds in both simulators.

59 Load steps left the sequencer's pg-low filter untested
---------------------------------------------------------

With the real-number model, load steps between 0.1 and 10 mA in 1 us never
pulled power-good low, so the check that ready survives a load step passed
without the 32-clock filter counting at all. The testbench now also shorts
the output to 0.6 V for 1 us in regulation, which holds the synchronised pg
low for fewer than 32 clocks, and checks that ready stays high. The check
fails unless pg was low for 5 to 31 clocks, so a change of the model cannot
make it pass without the filter counting.

60 Model bench hung in a clone with capitals in its path
-------------------------------------------------------

``.ci/run`` in a clone under ``mktemp -d`` (``/tmp/tmp.jFXG9StuRV``) timed
out on the model bench at every corner. The bench wrote the absolute path of
its own sequencer build into the wake-up deck's ``sim_args``, and ngspice
lowercases that string, so d_cosim found no file, the deck ran without its
sequencer and had not ended when ``signoff`` stopped it after 30 minutes.
Earlier CI runs had used clones with lowercase paths. The deck now names the
sequencer build from its own folder (``../licora_seq.vvp``), and the bench's
log check fails on ngspice's "Unable to open input file" and on a d_cosim
port count mismatch. ``signoff sim signoff/licora.toml model --corner typ
--out /tmp/ModelUP`` then gave the same figures as before (3.32%).

61 Stage's extra half picofarad overcorrected a fall of VIN
-----------------------------------------------------------

The first cut of the ripple-cancellation stage (commit 2aae87f) gave Cs
10.5 pF: Cc's two 5 pF plates and a 0.5 pF plate for the pass device's drain
and the gate's wiring. It met psrr_100khz at slow_cold, where the pass device
nears triode at 1.6 V and 10 mA and its drain capacitance grows, but the 1 us
fall of VIN at typ was overcorrected. Cs is now Cc's two plates alone
(commit c23d26a), so that it matches Cc at every corner as section 10.1 asks,
and psrr_100khz reads 29.0 dB at slow_cold and 10 mA in its worst sample
(``make signoff`` at 6fa87f0), against 30 dB. This is the first of the
attempts on psrr_100khz (entry 77 gives the third).

62 Degenerated pull mirror starved the pull on a fall of VIN
------------------------------------------------------------

The stage's net rest current into the gate is the difference of two unity
mirrors, which the 0.3 uA row holds at 3 sigma. 20 kOhm of rppd under each of
the first pull mirror's 48 um by 1.5 um devices (64 mV at 3.2 uA, commit
4aa5694) cut its offset about fourfold, but a 1 us fall of VIN
asks the pull for Cs dVIN/dt, 17 uA, and 20 kOhm then drops 0.34 V and starves
the pull. The resistors are gone, and the pull mirror is made of larger
devices in weak inversion instead, 192 um by 1.5 um (commit c577c5b) and then
256 um by 2 um (commit c569e48). stage_rest_current then reads -0.26 to
0.24 uA at 3 sigma over 20 samples (6fa87f0).

63 Stage's settling input pulled the gate at start
--------------------------------------------------

Cs sits one Vsg below VIN, so at start it must charge by about 1.9 V, and a
settling rc_in reads to the stage as a change of VIN, which it passes to the
gate. The first start held the input stack off until bias_on and then kicked
its bias with a one-clock sink on the sink line (commit ba5db5f), and rc_in
still moved while amp_on enabled the outputs. Now, for the one clock between
bias_on and amp_on, two switch pairs drag rc_bias and rc_in toward ground
with the diode's cascode off, so nothing conducts from VIN, and at amp_on the
diode lifts rc_in to its level while the gate is still held at VIN (commit
c577c5b). The rest of rc_in's settling moved the wake-up (entry 67).

64 Stage's input pole too low for 1 MHz at fast_hot
---------------------------------------------------

The stage follows VIN up to its input pole, gm / Cs, and gm is that of the
input stack's current in weak inversion. The first stack ran 3.2 uA, four
times a 0.8 uA copy of nbias (commit 2aae87f). The second ran 3.5 uA, eight
times 0.44 uA, within the same 8 uA share, which lifted the pole at fast_hot
(commit 485b5aa). The third ran 3.24 uA, twelve times a 0.27 uA copy of
bias_p in weak inversion (entry 65, commit c569e48), and gave 9.47 dB at
fast_hot and 10 mA in the worst sample (nominal 9.8 dB) against 10 dB, with
typ at 11.4 dB and slow_cold at 11.5 dB (``make signoff`` at 6fa87f0). The
attempts before it were judged by the 1 MHz row only at typ and fast_hot
while the stage was sized, and their figures were not kept. With unity
mirrors the pole is set by the output current over the gate's capacitance,
so the share buys no more (entry 78 gives a fourth and a fifth attempt).

65 Stage's bias reference in triode at 1.6 V
--------------------------------------------

The input stack's reference sink sits below two PMOS of the stack, so
rc_bias is only about 0.15 V above ground at slow_cold and 1.6 V. A 4 um long
copy of nbias there left saturation. The reference is now a weak-inversion diode (10 um by 2 um) fed with 0.27 uA from
bias_p and copied at unity, whose Vdsat of a few kT/q keeps the copy
saturated at 0.15 V, and the stack copies it twelve times (commit c569e48).

66 Output enable crowbarred the shared cascode bias
---------------------------------------------------

To keep rc_in's settling (entry 67) off the gate, commit 88eaf24 held the
stage's outputs off for 1.2 to 2.5 us after amp_on, with transmission gates
on the output cascodes' gates, switched by an inverter from a 0.3 pF node
drained by 0.2 uA, and commit e71f35b took the stage's reference from the
sink line, which settles sooner. While the node's slow edge passed the
inverters' threshold, each transmission gate and its off switch conducted
at once, and tied bias_pcas toward VIN and bias_ncas toward ground, lines
that the amplifier's folded cascode shares. At fast_hot the wake-up overshot by 70 mV, fast_wake read 65 mV
and the limit's settling 2.66 us. Both changes were reverted (commit 8a33834)
and the wake-up keeps the stage's shift.

67 Stage's settling moved the wake-up
-------------------------------------

After amp_on, rc_in rises to a peak about 1.35 us later and then falls by
about 51 mV with a time constant of 0.67 us as the stage's bias settles. The
stage reads that fall as a falling VIN and pulls about Cs x 60 mV/us, 0.6 uA,
from the gate, which lifts VOUT by up to 13 mV near the end of the wake-up.
With the stage's outputs tied to a fixed node in a scratch copy, ``signoff
sim signoff/licora.toml wakeup --corner typ`` gave 3.126 us, and with the
stage 2.883 us, so the stage shortens the wake-up by 0.24 us. The model did
not carry this, and its wake-up error rose from 3.3 % to 12.1 % at typ
(``make signoff`` at 6fa87f0). At fast_hot the drift is 95 mV, and the
wake-up overshoots by 7.2 mV and fast_wake by 17.5 mV into 0.1 mA (``make
signoff`` at 8e48e04), where both stayed below 0.01 mV at 7805861, before the
stage; the rows allow 60 mV. The model now fits t_rc, v_rc and tau_rc from
the stage's input in the amplifier deck and offsets its set point by the
drift's rate over the loop's crossover (``doc/model.rst``, section 2).
``signoff sim signoff/licora.toml model --corner typ,slow_cold,fast_hot`` at
commit c3c9edc gave 3.061, 3.506 and 2.614 us against the transistors'
2.883, 3.471 and 2.728 us, errors of 6.1, 1.0 and 4.2 % (entry 76 gives the
fit's fix at fast_hot).

68 AC decks fell back to an unpowered circuit
---------------------------------------------

At 10 mA some mismatch samples' operating points failed Newton, gmin and
source stepping in the psrr deck. ngspice then takes the operating point from
a transient that starts at the supplies' time-zero values, which are 0 V in
the fixture, so those samples were solved as a dead circuit. The AC decks now
hold the supplies at their DC values, so such a transient finds the
regulating state (commit 989c661).

69 ngspice refused .noise under KLU
-----------------------------------

This build of ngspice is compiled with KLU, and it refuses ``.noise`` under
it. The noise deck names the sparse solver with ``.options sparse``, so that
no default or added option can select KLU for it. It also aborted ``.noise``
while its input source had no AC value, so the fixture's supply gets one in
that deck alone. Before the regulator's noise is read, the deck measures a
lone rppd ladder unit with no DC current and checks it against 4kTR, so a
resistor model that is silent in ``.noise`` fails the bench.

70 Input ramps missed by the amplifier alone
--------------------------------------------

The new line_ramp bench ramps VIN from 1.6 to 3.3 V and back with 10 us
edges. On the amplifier with the thresholded input feedforward (commit
989c661) its rows were missed, as the review had found (+53 to +61 mV on the
rise and -73 to -90 mV on the fall): the amplifier's linear output current of
about 4 uA moves the gate at 0.2 to 0.4 V/us, and the gate must follow VIN at
0.17 V/us with 11 to 12 pF toward VOUT. With the ripple-cancellation stage
the output stays within 1.191 to 1.210 V at every corner (6fa87f0).

71 Gating check passed a busy flop on the wrong edge
----------------------------------------------------

The flow's gating check times the AND's enable on a copy in which the busy
flop's CLK is driven by a clock of its own. That stand-in clock was first
launched on the falling edge whatever edge the busy flop used, so a busy flop
on the rising edge also passed. The stand-in clock now takes the edge that
the timer finds on the busy flop (commit 175fc7f), and a busy flop on the
rising edge reads -49.1 ns of gating hold slack.

72 Clock tree refused the kept busy flop
----------------------------------------

Synthesis puts an inverter between the clock tree and the busy flop's CLK,
and clock tree synthesis clones every clock inverter next to its register
and reconnects the register's CLK, which a dont_touch instance refuses.
``cts_start.tcl`` lifts the busy flop's flag for the clock tree and
``cts_end.tcl`` sets it again (commit a01d81f), and the flow still fails
unless the busy flop and the clock gate are dont_touch in the routed design.

73 No gating check on the routed design
---------------------------------------

busy_held gates the clock that clocks it, and the timer breaks that loop at
the OR ahead of the AND, so it inferred no check on the AND's enable pin and
reported nothing. ``check.tcl`` times the check on a copy in memory in which
the busy flop's CLK is cut from the tree and driven by a clock of its own at
the tree's edge, latency and slew (commit a01d81f), and the flow fails when
no gating check is found.

74 Phase bench stopped at clock edges
-------------------------------------

The sequence_phases bench runs the routed sequencer at transistor level.
With a 1 ns step, runs stopped at clock edges with the timestep too small at
every corner (commit 4d08a39 held the step to 0.2 ns). With 0.2 ns, Gear
still stopped one run of 15, and trapezoidal integration (commit d8cb60e)
went through at typ and slow_cold but stopped at fast_hot in ``make
signoff`` at 6fa87f0. The step is now 0.1 ns with 1 TOhm from every node to
ground (commit dda0c3d).

75 Sequencer's counts unknown under d_cosim
-------------------------------------------

With the AND clock gate, ready never rose in the wake-up bench and the ready
rows failed in ``make signoff`` at 6fa87f0. rst_n was low from time zero, so
Icarus under d_cosim saw no falling edge and the asynchronous clears never
acted. The counts stayed unknown and ready never rose. The bench's sequencer now ORs a 10 ns pulse into the bridged rst_n, and the
wake-up measurement fails when neither ready nor timeout rises after en
(commit e7776b4).

76 Stage's start read as the boost in the model's fit
-----------------------------------------------------

The model's amplifier deck holds the gate of its second copy and reads the
boost from the held source's current. That copy's stage also starts at
amp_on, and at fast_hot rc_in was still rising from its drained level when
the reference stepped, so the push copy drove tens of uA into the held gate
and the source's current read up to +50 uA. The fit took the change for the
boost's start, v_detect read 10 mV instead of 118 mV, and with the stage's
term the model woke in 2.217 us against 2.728 us (18.7 %). The deck now
writes the held copy's net stage current, the push device's current less the
pull device's, and the fit adds it back to the source's current, with its
sign kept (commit c3c9edc). v_detect then reads 119, 106 and 118 mV at typ,
slow_cold and fast_hot.

77 A quarter picofarad more Cs traded a row for psrr_100khz
-----------------------------------------------------------

The third attempt on psrr_100khz added a 0.25 pF plate to Cs, 10.25 pF in
all, in a scratch copy of the circuits at commit 8e48e04. ``signoff sim signoff/licora.toml
psrr --corner slow_cold`` gave 31.4 dB at 100 kHz in the worst of 5 samples,
which meets the row, but ``signoff sim signoff/licora.toml fast_line
--corner typ`` gave two excursions after the 1 us rise at 0.1 mA, where Cc's
10 pF gives one, and a fall peak of 1.247 V. fast_line_rise_excursions is met
at typ with 10 pF, so Cs stays at Cc's two plates and psrr_100khz stays
pending at 29.0 dB. A Cs that follows the pass device's drain capacitance,
which grows near triode at 1.6 V and -20 C, would be needed to meet both.

78 Mirror ratio of two for psrr_1mhz
------------------------------------

With unity mirrors the stage's output current equals its input current, so
the input pole can only rise with the whole stage's current. A mirror ratio
k of 2, with Cs one 5 pF plate and push and pull devices twice as wide, puts
more of the share into the output, which sets the pole. In scratch copies of
the circuits at commit 8e48e04, the fourth attempt ran 2.43 uA in the input (nine times the
reference) and 4.86 uA in the output, and ``signoff sim
signoff/licora.toml psrr --corner fast_hot`` gave 11.7 dB at 1 MHz in the
worst of 5 samples, which meets the row. But the stage then drew 8.25 uA
from VIN at typ and 2.5 V in ``signoff sim signoff/licora.toml regulation
--corner typ --samples 0`` (7.36 uA with unity mirrors), over its 8 uA
share, and stage_rest_current read 0.342 uA at 3 sigma at typ and 3.3 V over
20 samples, against 0.3 uA. The fifth attempt ran 2.0 uA in the input and
4.0 uA in the output, with the PMOS input and push devices 1.5 um long for
matching, which drew 6.85 uA, but their gate capacitance on rc_in lowered the
input pole, and 1 MHz at fast_hot fell to 7.7 dB. The sixth kept 1 um devices
with 2.0 uA in the input and 4.0 uA in the output: stage_rest_current read
0.289 uA at typ, within its row, but 1 MHz at fast_hot gave 9.61 dB. The 1 MHz
figure needs the output current of the fourth attempt, which the share does
not leave, and psrr_1mhz stays pending at 9.47 dB with unity mirrors.

79 boost_cut floated in power-down
----------------------------------

After a power-down from regulation at fast_hot, the current from every
supply peaked at 59.8 uA 2.56 ms after en fell and averaged 11.5 uA over the
first 10 ms (``signoff sim signoff/licora.toml sleep --corner fast_hot`` at
commit fab562e). boost_cut had no driver in
power-down. Its pull-down xcut_sink takes its gate from nbias, which
xbias_off grounds, and its pull-up xcut in the core is held off through
xhold, so the node crept from ground toward VIN on leakage and held the limit
flag's inverter xcut_invp and xcut_invn, which runs from VIN, in its switching
region. After a long sleep the node also sat at VIN when en rose, which held
the sink boost off. In a scratch copy of the bench that slept 10 ms and woke
with the four enables 0.1 us apart, the wake-up at fast_hot into 5 mA took
1.49 us with 16.2 mV of overshoot. The power-down bench had not seen it,
since it averages 15 to 20 us after a supply ramp, before the node moves.

A 1/0.6 um NMOS switch on amp_off now holds boost_cut at ground until amp_on
(commit d2a6041). The sleep bench gives 0.056 uA on average and 0.056 uA at
most, and the scratch wake-up after 10 ms of sleep took 2.55 us with 9.3 mV
at fast_hot and 2.63 us at typ.

The switch also moved the mismatch draws of every device after it in the
netlist. ``make signoff`` at d2a6041 gave psrr_1mhz 8.49 dB at fast_hot in
sample 4, against 9.47 dB at 8e48e04, and a disconnected device in the same
place on the earlier circuit gave the same 8.49 dB, while the figure without
mismatch stayed 9.85 dB.

80 Window's first stage kicked by VOUT's first jump in a wake-up
----------------------------------------------------------------

Power-good can rise during a wake-up with VOUT below the window if the lower
comparator's first stage has not settled when VOUT jumps from 0 to about
0.6 V. The rows wake_pg_output and wake_ready_output (commit 8d5387f), which
guard against it, were met at d2a6041. The lowest VOUT with pg high was 1.187
to 1.201 V over the corners and both loads and 1.186 V at worst in five
mismatch samples, and scratch copies of the deck with VREF through 10 kOhm or
1 Ohm, the clock through a kit buffer, other bias sources, wakes after 8 us
and 10 ms of power-down, and boost_cut held at VIN gave 1.187 to 1.191 V.
No case with pg high below the window was found.

The copies, at d2a6041, still showed the first stage starting late. pbias
settled about 0.5 us after amp_on on its own 0.5 uA, and the lower
comparator's mirror diode, an estimated 0.65 pF of 4/25 um gates, then
charged from the 0.75 uA tail, so the
mirror was still off at VOUT's first jump and the jump lifted first_lo to
0.36, 0.40 and 0.24 V at typ, slow_cold and fast_hot. second_lo reaches half
of VIN at 0.89, 0.95 and 0.83 V of first_lo. A 0.15 pF cap_cmim from amp_off
to pbias now pulls the bias past its level at amp_on (commit b718b14), and
the same copies with it give a kick of 0.14, 0.26 and 0.15 V. Enabling the window at bias_on changed
nothing, and 0.3 pF from amp_on to each mirror diode moved the kick to the
amp_on edge (0.53 V at fast_hot).
