* ==============================================================================
* window.spice    Power-good window comparator
* ==============================================================================

.subckt window vin vlogic gnd vref tap_lo tap_hi nbias amp_on amp_off pg

* ==============================================================================
* Bias
* ==============================================================================
* The cascode takes its gate from VLOGIC, which does not move with VIN, so the
* mirror keeps its drain near the nbias diode and the tails within 1 % from
* 1.6 to 3.3 V.
xref       bias_leg  nbias     gnd       gnd       sg13_hv_nmos w=1u     l=4u   ng=1  $ half the nbias unit, 0.5 uA
xcascode   bias_top  vlogic    bias_leg  gnd       sg13_hv_nmos w=2u     l=1u   ng=1
xref_on    pbias     amp_on    bias_top  gnd       sg13_hv_nmos w=1u     l=0.6u ng=1
xpdiode    pbias     pbias     vin       vin       sg13_hv_pmos w=2u     l=4u   ng=1  $ PMOS unit, 0.5 uA
xpoff      pbias     amp_on    vin       vin       sg13_hv_pmos w=1u     l=0.5u ng=1

* ==============================================================================
* Lower comparator, ok_lo while tap_lo > vref
* ==============================================================================
* Hysteresis is one-sided. While ok_lo is high, a diode device of 15 % more
* width shifts the threshold about 5 mV outward, so the assert point stays at
* the window edge and only the release point moves.
xtail_lo   common_lo pbias     vin       vin       sg13_hv_pmos w=3u     l=4u   ng=1  $ 0.75 uA
xin_lo_t   diode_lo  tap_lo    common_lo common_lo sg13_hv_pmos w=200u   l=0.8u ng=10 $ W/L 250 in weak inversion, well on the source for headroom at 1.6 V
xin_lo_r   first_lo  vref      common_lo common_lo sg13_hv_pmos w=200u   l=0.8u ng=10
xload_lo_d diode_lo  diode_lo  gnd       gnd       sg13_hv_nmos w=4u     l=25u  ng=1  $ Vov 0.2 V, so its mismatch counts a third at the input
xload_lo_o first_lo  diode_lo  gnd       gnd       sg13_hv_nmos w=4u     l=25u  ng=1
xhyst_lo   diode_lo  diode_lo  hyst_lo   gnd       sg13_hv_nmos w=0.6u   l=25u  ng=1  $ 15 % of the diode, n Ut ln(1.15) = 5 mV
xhyst_lo_s hyst_lo   ok_lo     gnd       gnd       sg13_hv_nmos w=1u     l=0.6u ng=1

xgain_lo   second_lo first_lo  gnd       gnd       sg13_hv_nmos w=1.6u   l=10u  ng=1  $ W/L of the load at its current, small gate for speed
xsrc_lo    second_lo pbias     vin       vin       sg13_hv_pmos w=1.5u   l=4u   ng=1  $ 0.375 uA, the current of one load
xinv_lo_p  ok_lo     second_lo vin       vin       sg13_hv_pmos w=1u     l=0.5u ng=1
xinv_lo_n  ok_lo     second_lo gnd       gnd       sg13_hv_nmos w=1u     l=0.6u ng=1

* While disabled, first_lo would float up on leakage and turn xgain_lo on
* against xoff_lo, so it is clamped to ground.
xoff_lo    second_lo amp_on    vin       vin       sg13_hv_pmos w=1u     l=0.5u ng=1
xclamp_lo  first_lo  amp_off   gnd       gnd       sg13_hv_nmos w=1u     l=0.6u ng=1

* ==============================================================================
* Upper comparator, ok_hi while tap_hi < vref
* ==============================================================================
xtail_hi   common_hi pbias     vin       vin       sg13_hv_pmos w=3u     l=4u   ng=1
xin_hi_r   diode_hi  vref      common_hi common_hi sg13_hv_pmos w=200u   l=0.8u ng=10
xin_hi_t   first_hi  tap_hi    common_hi common_hi sg13_hv_pmos w=200u   l=0.8u ng=10
xload_hi_d diode_hi  diode_hi  gnd       gnd       sg13_hv_nmos w=4u     l=25u  ng=1
xload_hi_o first_hi  diode_hi  gnd       gnd       sg13_hv_nmos w=4u     l=25u  ng=1
xhyst_hi   diode_hi  diode_hi  hyst_hi   gnd       sg13_hv_nmos w=0.6u   l=25u  ng=1
xhyst_hi_s hyst_hi   ok_hi     gnd       gnd       sg13_hv_nmos w=1u     l=0.6u ng=1

xgain_hi   second_hi first_hi  gnd       gnd       sg13_hv_nmos w=1.6u   l=10u  ng=1
xsrc_hi    second_hi pbias     vin       vin       sg13_hv_pmos w=1.5u   l=4u   ng=1
xinv_hi_p  ok_hi     second_hi vin       vin       sg13_hv_pmos w=1u     l=0.5u ng=1
xinv_hi_n  ok_hi     second_hi gnd       gnd       sg13_hv_nmos w=1u     l=0.6u ng=1

xoff_hi    second_hi amp_on    vin       vin       sg13_hv_pmos w=1u     l=0.5u ng=1
xclamp_hi  first_hi  amp_off   gnd       gnd       sg13_hv_nmos w=1u     l=0.6u ng=1

* ==============================================================================
* AND stage on VLOGIC
* ==============================================================================
* The inputs swing to VIN, above VLOGIC, which holds the PMOS off. With VIN
* absent every input is low, so pg stays low.
xnand_p1   pg_b      ok_lo     vlogic    vlogic    sg13_hv_pmos w=1u     l=0.5u ng=1
xnand_p2   pg_b      ok_hi     vlogic    vlogic    sg13_hv_pmos w=1u     l=0.5u ng=1
xnand_p3   pg_b      amp_on    vlogic    vlogic    sg13_hv_pmos w=1u     l=0.5u ng=1
xnand_n1   pg_b      ok_lo     stack1    gnd       sg13_hv_nmos w=2u     l=0.6u ng=1
xnand_n2   stack1    ok_hi     stack2    gnd       sg13_hv_nmos w=2u     l=0.6u ng=1
xnand_n3   stack2    amp_on    gnd       gnd       sg13_hv_nmos w=2u     l=0.6u ng=1
xpg_p      pg        pg_b      vlogic    vlogic    sg13_hv_pmos w=2u     l=0.4u ng=1
xpg_n      pg        pg_b      gnd       gnd       sg13_hv_nmos w=1u     l=0.45u ng=1

.ends window
