* Licora wake-up by the sequencer

.include ../circuits/licora.spice
.include fixture.spice
.include sequencer.spice
.include sg13g2_stdcell.spice

* 240 Ohm is 5 mA and 12 kOhm is 0.1 mA at 1.2 V
.param rload=240

xdut vin vout 0 vlogic vref ibias en_bias en_amp en_pass ss_run pg licora
rload vout 0 {rload}

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(en) v(vlogic) v(en_bias) v(ss_run) v(pg) v(ready) v(timeout) v(xdut.xcore.vref_ss) v(xdut.xcore.nbias) v(xdut.xcore.gate)
tran 2n 13u 0 5n
wrdata wakeup.dat v(vout) v(en) v(vlogic) v(en_bias) v(ss_run) v(pg) v(ready) v(timeout) v(xdut.xcore.vref_ss) v(xdut.xcore.nbias) v(xdut.xcore.gate)
.endc
