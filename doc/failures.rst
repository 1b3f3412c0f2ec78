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
with no supply, and the solver lost its timestep on it. The bench now sets
``rshunt`` to 10 TOhm (0.3 pA at most a node), and both crossings run to the
end.

32 Regulation samples with every supply at 0 V
----------------------------------------------

With the extracted core, two of the 20 mismatch samples of the regulation
bench at slow_cold and 1.6 V gave an output of -0.91 V and power-good near
0 V. Gmin and source stepping failed on nodes that float while a block is off,
and ngspice's transient fallback returned a point with every supply still at
0 V while it reported success. The DC and AC benches now set ``rshunt`` to
10 TOhm, which lets Newton converge directly, and draw their load through
``benches/island_load.spice``, which takes its current only once VOUT is up.
All 120 regulation runs then converge, at 1.1954 to 1.2055 V.
