* Licora load step 0.5 to 5 mA with 1 us edges

.include ../circuits/licora.spice
.include fixture.spice
.include sequencer.spice
.include sg13g2_stdcell.spice

xdut vin vout 0 vlogic vref ibias en_bias en_amp en_pass ss_run pg licora

vload vout load 0
iload load 0 pwl(0 0.5m 12u 0.5m 13u 5m 17u 5m 18u 0.5m)

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(vlogic) v(ready) i(vload)
tran 2n 22u 0 5n
wrdata load_step.dat v(vout) v(vlogic) v(ready) i(vload)
.endc
