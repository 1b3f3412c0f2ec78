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
xcascode   bias_top  vlogic    bias_leg  gnd       sg13_hv_nmos w=2u     l=1u   ng=1 $ cascode on the nbias mirror, holds the tail within 0.8% over VIN
xref_on    pbias     amp_on    bias_top  gnd       sg13_hv_nmos w=1u     l=0.6u ng=1 $ minimum enable switch; L 0.6 um for a 3.3 V gate
xpdiode    pbias     pbias     vin       vin       sg13_hv_pmos w=2u     l=4u   ng=1  $ PMOS unit, 0.5 uA
xpoff      pbias     amp_on    vin       vin       sg13_hv_pmos w=1u     l=0.5u ng=1 $ minimum pull-up that turns the bias off

* The falling amp_off edge pulls pbias past its level, so the tails start at
* once and the mirror diodes have charged before VOUT's first jump in a
* wake-up. A mirror still off lets that jump lift first_lo toward ok_lo.
xkick      amp_off   pbias                         cap_cmim     w=10u    l=10u        $ 0.15 pF against about 0.13 pF of gates

* ==============================================================================
* Lower comparator, ok_lo while tap_lo > vref
* ==============================================================================
* Hysteresis is one-sided. While ok_lo is high, a diode device of 15 % more
* width shifts the threshold about 5 mV outward, so the assert point stays at
* the window edge and only the release point moves.
xtail_lo   common_lo pbias     vin       vin       sg13_hv_pmos w=3u     l=4u   ng=1  $ 0.75 uA
xin_lo_t   diode_lo  tap_lo    common_lo common_lo sg13_hv_pmos w=200u   l=0.8u ng=10 $ W/L 250 in weak inversion, well on the source for headroom at 1.6 V
xin_lo_r   first_lo  vref      common_lo common_lo sg13_hv_pmos w=200u   l=0.8u ng=10 $ matched to xin_lo_t
xload_lo_d diode_lo  diode_lo  gnd       gnd       sg13_hv_nmos w=4u     l=25u  ng=1  $ Vov 0.2 V, so its mismatch counts a third at the input
xload_lo_o first_lo  diode_lo  gnd       gnd       sg13_hv_nmos w=4u     l=25u  ng=1 $ matched to xload_lo_d
xhyst_lo   diode_lo  diode_lo  hyst_lo   gnd       sg13_hv_nmos w=0.6u   l=25u  ng=1  $ 15 % of the diode, n Ut ln(1.15) = 5 mV
xhyst_lo_s hyst_lo   ok_lo     gnd       gnd       sg13_hv_nmos w=1u     l=0.6u ng=1 $ minimum switch for the hysteresis device

xgain_lo   second_lo first_lo  gnd       gnd       sg13_hv_nmos w=1.6u   l=10u  ng=1  $ W/L of the load at its current, small gate for speed
xsrc_lo    second_lo pbias     vin       vin       sg13_hv_pmos w=1.5u   l=4u   ng=1  $ 0.375 uA, the current of one load
xinv_lo_p  ok_lo     second_lo vin       vin       sg13_hv_pmos w=1u     l=0.5u ng=1 $ minimum inverter on VIN; L 0.5 um for a 3.3 V gate
xinv_lo_n  ok_lo     second_lo gnd       gnd       sg13_hv_nmos w=1u     l=0.6u ng=1 $ minimum inverter; L 0.6 um for a 3.3 V gate

* While disabled, first_lo would float up on leakage and turn xgain_lo on
* against xoff_lo, so it is clamped to ground.
xoff_lo    second_lo amp_on    vin       vin       sg13_hv_pmos w=1u     l=0.5u ng=1 $ minimum disable pull-up
xclamp_lo  first_lo  amp_off   gnd       gnd       sg13_hv_nmos w=1u     l=0.6u ng=1 $ minimum clamp that keeps the first stage off while disabled

* ==============================================================================
* Upper comparator, ok_hi while tap_hi < vref
* ==============================================================================
xtail_hi   common_hi pbias     vin       vin       sg13_hv_pmos w=3u     l=4u   ng=1 $ same as xtail_lo
xin_hi_r   diode_hi  vref      common_hi common_hi sg13_hv_pmos w=200u   l=0.8u ng=10 $ same as xin_lo_t
xin_hi_t   first_hi  tap_hi    common_hi common_hi sg13_hv_pmos w=200u   l=0.8u ng=10 $ same as xin_lo_t
xload_hi_d diode_hi  diode_hi  gnd       gnd       sg13_hv_nmos w=4u     l=25u  ng=1 $ same as xload_lo_d
xload_hi_o first_hi  diode_hi  gnd       gnd       sg13_hv_nmos w=4u     l=25u  ng=1 $ same as xload_lo_d
xhyst_hi   diode_hi  diode_hi  hyst_hi   gnd       sg13_hv_nmos w=0.6u   l=25u  ng=1 $ same as xhyst_lo
xhyst_hi_s hyst_hi   ok_hi     gnd       gnd       sg13_hv_nmos w=1u     l=0.6u ng=1 $ minimum switch for the hysteresis device

xgain_hi   second_hi first_hi  gnd       gnd       sg13_hv_nmos w=1.6u   l=10u  ng=1 $ same as xgain_lo
xsrc_hi    second_hi pbias     vin       vin       sg13_hv_pmos w=1.5u   l=4u   ng=1 $ same as xsrc_lo
xinv_hi_p  ok_hi     second_hi vin       vin       sg13_hv_pmos w=1u     l=0.5u ng=1 $ minimum inverter on VIN; L 0.5 um for a 3.3 V gate
xinv_hi_n  ok_hi     second_hi gnd       gnd       sg13_hv_nmos w=1u     l=0.6u ng=1 $ minimum inverter; L 0.6 um for a 3.3 V gate

xoff_hi    second_hi amp_on    vin       vin       sg13_hv_pmos w=1u     l=0.5u ng=1 $ minimum disable pull-up
xclamp_hi  first_hi  amp_off   gnd       gnd       sg13_hv_nmos w=1u     l=0.6u ng=1 $ minimum clamp that keeps the first stage off while disabled

* ==============================================================================
* AND stage on VLOGIC
* ==============================================================================
* The inputs swing to VIN, above VLOGIC, which holds the PMOS off. With VIN
* absent every input is low, so pg stays low.
xnand_p1   pg_b      ok_lo     vlogic    vlogic    sg13_hv_pmos w=1u     l=0.5u ng=1 $ NAND3 pull-up, gate up to VIN; L 0.5 um for 3.3 V
xnand_p2   pg_b      ok_hi     vlogic    vlogic    sg13_hv_pmos w=1u     l=0.5u ng=1 $ as xnand_p1
xnand_p3   pg_b      amp_on    vlogic    vlogic    sg13_hv_pmos w=1u     l=0.5u ng=1 $ as xnand_p1
xnand_n1   pg_b      ok_lo     stack1    gnd       sg13_hv_nmos w=2u     l=0.6u ng=1 $ twice the PMOS, three in series; L 0.6 um for 3.3 V inputs
xnand_n2   stack1    ok_hi     stack2    gnd       sg13_hv_nmos w=2u     l=0.6u ng=1 $ as xnand_n1
xnand_n3   stack2    amp_on    gnd       gnd       sg13_hv_nmos w=2u     l=0.6u ng=1 $ as xnand_n1
xpg_p      pg        pg_b      vlogic    vlogic    sg13_hv_pmos w=2u     l=0.4u ng=1 $ output inverter on VLOGIC, drives the sequencer input
xpg_n      pg        pg_b      gnd       gnd       sg13_hv_nmos w=1u     l=0.45u ng=1 $ half the PMOS for a balanced VLOGIC inverter

.ends window
