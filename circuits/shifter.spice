* ==============================================================================
* shifter.spice    Enable level shifter, VLOGIC to VIN
* ==============================================================================

.subckt shifter vlogic vin gnd in out out_b

* input inverter
xinv_p    in_b    in      vlogic vlogic sg13_hv_pmos w=4u    l=0.4u  ng=1 $ twice the NMOS for a balanced VLOGIC inverter; L 0.4 um, its gate sees VLOGIC only
xinv_n    in_b    in      gnd    gnd    sg13_hv_nmos w=2u    l=0.45u ng=1 $ near-minimum inverter, gate sees VLOGIC only

* input pair
xpull_b   latch_b in      gnd    gnd    sg13_hv_nmos w=30u   l=0.6u  ng=2 $ W/L 50 overpowers the latch at ss, -20 C, 1.08 V logic, 3.3 V
xpull     latch   in_b    gnd    gnd    sg13_hv_nmos w=30u   l=0.6u  ng=2 $ W/L 50, matches its partner

* cross-coupled latch
xlatch_b  latch_b latch   vin    vin    sg13_hv_pmos w=1.25u l=0.5u  ng=1 $ W/L 2.5, a twentieth of the input device
xlatch    latch   latch_b vin    vin    sg13_hv_pmos w=0.6u  l=0.5u  ng=1 $ half its partner, so latch_b wins at power-up

* power-up keeper
* Without VLOGIC both input devices are off, so the latch alone decides the
* state. The keeper pulls latch low once latch_b rises, and the capacitor
* lifts latch_b with VIN. Without it the latch powers up the wrong way at
* slow_cold on both ramps. The lift also lets xout_n conduct early, since
* the amplifier's kick capacitor pushes about 0.4 nA into bias_on while its
* bias starts, near VIN = 0.5 V on the 10 ms ramp.
xkeeper   latch   latch_b gnd    gnd    sg13_hv_nmos w=1u    l=0.6u  ng=1 $ weak, only holds latch low until the input pair takes over
xlift     vin     latch_b cap_cmim w=10u l=10u                           $ 150 fF over 20 fF to ground keeps latch_b at 0.87 of VIN (0.66 at 37 fF)

* output stage
* Until xout_n conducts, the loads on out couple it toward VIN. On pass_on
* that is 21 fF, mostly the pass gate pull-up, against 6 fF to ground. The
* capacitor divides the coupling down, so out stays below 0.1 V on a 1 us ramp.
xout_p    out     latch_b vin    vin    sg13_hv_pmos w=4u    l=0.5u  ng=1 $ drives xout_cap, so bias_on still kicks the bias sink within 3 ns
xout_n    out     latch_b gnd    gnd    sg13_hv_nmos w=8u    l=0.6u  ng=2 $ twice the PMOS, which the lift keeps near off at power-up
xhold     out     out_b   gnd    gnd    sg13_hv_nmos w=2u    l=0.6u  ng=1 $ holds out low while VIN is near 0.1 V, where the inverter has no gain
xout_cap  out     gnd     cap_cmim w=12u l=12u                           $ 216 fF, ten times the 21 fF coupled from VIN
xout_b_p  out_b   latch   vin    vin    sg13_hv_pmos w=4u    l=0.5u  ng=1 $ drives a few gates within the shifter delay
xout_b_n  out_b   latch   gnd    gnd    sg13_hv_nmos w=4u    l=0.6u  ng=1 $ matches xout_b_p drive; L 0.6 um for a 3.3 V gate

.ends shifter
