* Licora wake-up by the sequencer into a light or heavy load

.include ../circuits/licora.spice
.include fixture.spice
.include sequencer.spice
.include sg13g2_stdcell.spice

* 12 kOhm is 0.1 mA and 120 Ohm is 10 mA at 1.2 V
.param rload=12k

xdut vin vout 0 vlogic vref ibias en_bias en_amp en_pass ss_run pg licora
rload vout 0 {rload}

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(en) v(vlogic)
tran 2n 12u 0 5n
wrdata fast_wake.dat v(vout) v(en) v(vlogic)
.endc
