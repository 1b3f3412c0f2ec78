* ==============================================================================
* shifter.spice    Enable level shifter, VLOGIC to VIN
* ==============================================================================

.subckt shifter vlogic vin gnd in out out_b

* input inverter
xinv_p    in_b    in      vlogic vlogic sg13_hv_pmos w=4u    l=0.4u  ng=1
xinv_n    in_b    in      gnd    gnd    sg13_hv_nmos w=2u    l=0.45u ng=1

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
* slow_cold on both ramps.
xkeeper   latch   latch_b gnd    gnd    sg13_hv_nmos w=1u    l=0.6u  ng=1
xlift     vin     latch_b cap_cmim w=5u l=5u                             $ 37 fF, six times the least that still sets the latch (6 fF)

* output stage
xout_p    out     latch_b vin    vin    sg13_hv_pmos w=2u    l=0.5u  ng=1
xout_n    out     latch_b gnd    gnd    sg13_hv_nmos w=8u    l=0.6u  ng=2 $ four times the PMOS, so out stays low during power-up
xhold     out     out_b   gnd    gnd    sg13_hv_nmos w=2u    l=0.6u  ng=1 $ holds out low while VIN is near 0.1 V, where the inverter has no gain
xout_b_p  out_b   latch   vin    vin    sg13_hv_pmos w=4u    l=0.5u  ng=1
xout_b_n  out_b   latch   gnd    gnd    sg13_hv_nmos w=4u    l=0.6u  ng=1

.ends shifter
