* Licora input ramps between 1.6 and 3.3 V with 10 us edges

.include ../circuits/licora.spice
.include fixture.spice
.include sequencer.spice
.include sg13g2_stdcell.spice

* 12 kOhm is 0.1 mA and 120 Ohm is 10 mA at 1.2 V
.param rload=12k
.param t_rise=8u t_fall=22u t_edge=10u

* The fixture's own supply is left unloaded. The regulator runs from this
* one, with the fixture's wiring, so it wakes at 1.6 V whatever the corner's
* supply.
vline  line_src 0 dc 1.6 pwl(0 0 {t_ramp} 1.6 {t_rise} 1.6 {t_rise+t_edge} 3.3 {t_fall} 3.3 {t_fall+t_edge} 1.6)
rline  line_src line_l 0.5
lline  line_l vin_line 5n

xdut vin_line vout 0 vlogic vref ibias en_bias en_amp en_pass ss_run pg licora
rload vout 0 {rload}

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(line_src)
tran 5n 36u 0 20n
wrdata line_ramp.dat v(vout) v(line_src)
.endc
