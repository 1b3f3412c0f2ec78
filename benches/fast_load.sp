* Licora load steps with 1 us edges, up and back

.include ../circuits/licora.spice
.include fixture.spice
.include sequencer.spice
.include sg13g2_stdcell.spice

* span = 10m steps 0.1 to 10 mA, span = 5m steps 0.5 to 5 mA
.param span=10m
.param light={span > 7m ? 0.1m : 0.5m}
.param t_step=8u t_release=13u

xdut vin vout 0 vlogic vref ibias en_bias en_amp en_pass ss_run pg licora

vload vout load 0
iload load 0 pwl(0 {light} {t_step} {light} {t_step+1u} {span} {t_release} {span} {t_release+1u} {light})

.control
set wr_singlescale
set wr_vecnames
save v(vout) i(vload)
tran 2n 18u 0 5n
wrdata fast_load.dat v(vout) i(vload)
.endc
