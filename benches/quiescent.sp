* Licora quiescent current over load plateaus

.include ../circuits/licora.spice
.include fixture.spice
.include sequencer.spice
.include sg13g2_stdcell.spice

xdut vin vout 0 vlogic vref ibias en_bias en_amp en_pass ss_run pg licora

* load plateaus 0.1, 1, 5 and 10 mA after the wake-up
vload vout load 0
iload load 0 pwl(0 0.1m 16u 0.1m 16.5u 1m 21u 1m 21.5u 5m 26u 5m 26.5u 10m 31u 10m)

.control
set wr_singlescale
set wr_vecnames
save i(vvin) i(vload)
tran 2n 31u 0 5n
wrdata quiescent.dat i(vvin) i(vload)
.endc
