* ==============================================================================
* divider.spice    Feedback ladder, output discharge and soft-start
* ==============================================================================

.subckt divider vin vout gnd vref vref_ss fb tap_lo tap_hi pass_off ss_on ss_off

* vin has no connection inside this block.

* ==============================================================================
* Ladder
* ==============================================================================
* Every resistor is the same 33.3 kOhm unit (12 units, 400 kOhm). The taps sit
* at 25/48 (tap_lo), 1/2 (fb) and 25/52 (tap_hi) of VOUT, which whole units
* cannot reach, so the fractional steps are series and parallel groups of
* units. The ladder has no switch, so no on-resistance enters the ratio.

* vout to tap_lo, 5.75 units
xtop1     vout     top1     gnd rppd w=1u l=31.4u b=3 $ unit, 33.3 kOhm
xtop2     top1     top2     gnd rppd w=1u l=31.4u b=3
xtop3     top2     top3     gnd rppd w=1u l=31.4u b=3
xtop4     top3     top4     gnd rppd w=1u l=31.4u b=3
xtop5     top4     top5     gnd rppd w=1u l=31.4u b=3
xtop6     top5     tap_lo   gnd rppd w=1u l=31.4u b=3
xtop7     top5     top7     gnd rppd w=1u l=31.4u b=3
xtop8     top7     top8     gnd rppd w=1u l=31.4u b=3
xtop9     top8     tap_lo   gnd rppd w=1u l=31.4u b=3

* tap_lo to fb, 1/4 unit
xlow1     tap_lo   fb       gnd rppd w=1u l=31.4u b=3
xlow2     tap_lo   fb       gnd rppd w=1u l=31.4u b=3
xlow3     tap_lo   fb       gnd rppd w=1u l=31.4u b=3
xlow4     tap_lo   fb       gnd rppd w=1u l=31.4u b=3

* fb to tap_hi, 3/13 unit
xhigh1    fb       tap_hi   gnd rppd w=1u l=31.4u b=3
xhigh2    fb       tap_hi   gnd rppd w=1u l=31.4u b=3
xhigh3    fb       tap_hi   gnd rppd w=1u l=31.4u b=3
xhigh4    fb       tap_hi   gnd rppd w=1u l=31.4u b=3
xhigh5    fb       high5    gnd rppd w=1u l=31.4u b=3
xhigh6    high5    high6    gnd rppd w=1u l=31.4u b=3
xhigh7    high6    tap_hi   gnd rppd w=1u l=31.4u b=3

* tap_hi to gnd, 5 10/13 units
xbot1     tap_hi   bot1     gnd rppd w=1u l=31.4u b=3
xbot2     bot1     bot2     gnd rppd w=1u l=31.4u b=3
xbot3     bot2     bot3     gnd rppd w=1u l=31.4u b=3
xbot4     bot3     bot4     gnd rppd w=1u l=31.4u b=3
xbot5     bot4     bot5     gnd rppd w=1u l=31.4u b=3
xbot6     bot5     gnd      gnd rppd w=1u l=31.4u b=3
xbot7     bot5     bot7     gnd rppd w=1u l=31.4u b=3
xbot8     bot7     bot8     gnd rppd w=1u l=31.4u b=3
xbot9     bot8     bot9     gnd rppd w=1u l=31.4u b=3
xbot10    bot9     gnd      gnd rppd w=1u l=31.4u b=3
xbot11    bot9     gnd      gnd rppd w=1u l=31.4u b=3
xbot12    bot9     gnd      gnd rppd w=1u l=31.4u b=3

* ==============================================================================
* Feedforward
* ==============================================================================
* The amplifier's input pair loads fb, and behind the ladder's 100 kOhm fb
* lagged VOUT. At fast_hot the boosted gate moved VOUT faster than that, and
* the output overshot by 137 mV on wake-up. A capacitor from vout to fb lets
* fb follow VOUT at high frequency.
xfeedforward vout  fb       cap_cmim w=25.8u l=25.8u                    $ 1 pF; fb lagged a rising VOUT by 20 mV or more with 0.5 pF, and 2 pF slowed the wake-up by 0.5 us

* ==============================================================================
* Output discharge
* ==============================================================================
xdischarge vout    pass_off gnd      gnd sg13_hv_nmos w=10u l=0.6u ng=2 $ 300 pF from 1.2 V to 12 mV within 0.8 us at 1.6 V

* ==============================================================================
* Soft-start
* ==============================================================================
* The series switch passes 0.6 V with its body at ground, so at slow_cold and
* 1.6 V it has only 1.0 V of gate drive and its resistance enters the time
* constant.
xconnect  vref     ss_on    ss_node  gnd sg13_hv_nmos w=12u l=0.6u ng=2 $ W/L 20, 2.4 kOhm at Vgs 1.0 V, ss, -20 C
xfilter   ss_node  vref_ss  gnd      rppd w=1u l=36u b=9                $ 95 kOhm, for 0.49 us typical and 0.6 us at slow_cold
xhold     vref_ss  ss_off   gnd      gnd sg13_hv_nmos w=1u l=0.6u ng=1 $ small switch, 5 pF held at ground; L 0.6 um for a 3.3 V gate
xss_cap   vref_ss  gnd      cap_cmim w=57.7u l=57.7u                    $ 5 pF

.ends divider
