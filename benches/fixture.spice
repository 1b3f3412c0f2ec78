* ==============================================================================
* fixture.spice    Bench supplies, reference, bias, clock and enable
* ==============================================================================

* Defaults for a run by hand. A corner's own values are set after these.
* Each source has a DC value for the operating-point and sweep benches.
.param vdd=2.5 vlogic=1.2 t_ramp=1u t_rst=1.5u t_en=3.03u ibias_on=1

* input supply, 0.5 Ohm and 5 nH of wiring
vvin  vin_src 0 dc {vdd} pwl(0 0 {t_ramp} {vdd})
rvin  vin_src vin_l 0.5
lvin  vin_l vin 5n

* logic supply
vvlogic vlogic_src 0 dc {vlogic} pwl(0 0 {t_ramp} {vlogic})
rvlogic vlogic_src vlogic 10

* reference, 1 kOhm source
vvref vref_src 0 dc 0.6 pwl(0 0 {t_ramp} 0.6)
rvref vref_src vref 1k

* bias current, 100 MOhm and 0.2 pF of source
iibias 0 ibias {1u*ibias_on}
ribias ibias 0 100meg
cibias ibias 0 0.2p

* 10 MHz clock, 1 ns edges through 100 Ohm
vclk  clk_src 0 pulse(0 {vlogic} 50n 1n 1n 49n 100n)
rclk  clk_src clk 100
cclk  clk 0 10f

* reset and enable, asynchronous to the clock
vrst  rst_src 0 pwl(0 0 {t_rst} 0 {t_rst+2n} {vlogic})
rrst  rst_src rst_n 100
crst  rst_n 0 10f
ven   en_src 0 pwl(0 0 {t_en} 0 {t_en+2n} {vlogic})
ren   en_src en 100
cen   en 0 10f
