* Licora power-down current with the bias source off

.include ../circuits/licora.spice
.include fixture.spice
.include sequencer.spice
.include sg13g2_stdcell.spice

* en stays low and the bias source is off
.param t_en=1 ibias_on=0

xdut vin vout 0 vlogic vref ibias en_bias en_amp en_pass ss_run pg licora
rload vout 0 12k

.control
set wr_singlescale
set wr_vecnames
save i(vvin) i(vvlogic) i(vvref)
tran 10n 20u 0 50n
wrdata powerdown.dat i(vvin) i(vvlogic) i(vvref)
.endc
