* Licora model fit: loop gain at the wake-up load

.include ../../circuits/licora.spice
.include ../fixture.spice
.include ../enables_on.spice
.include ../island_load.spice
.include sg13g2_stdcell.spice

* 5 mA, the load of the wake-up bench
.param iload=5m

xdut vin vout 0 vlogic vref ibias en_bias en_amp en_pass ss_run pg fb amp_inp licora_core

.nodeset v(vout)=1.2 v(fb)=0.6 v(amp_inp)=0.6 v(xdut.vref_ss)=0.6
+ v(xdut.bias_on)={vdd} v(xdut.amp_on)={vdd} v(xdut.pass_on)={vdd} v(xdut.ss_on)={vdd}
+ v(xdut.bias_off)=0 v(xdut.amp_off)=0 v(xdut.pass_off)=0 v(xdut.ss_off)=0
.option rshunt=1e11

viset iset 0 dc {iload}
xload vout iset island_load

* loop opened at the amplifier input above 1 mHz, as in stability.sp
lbreak fb amp_inp 1t
cinject test amp_inp 1
vtest test 0 dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
ac dec 40 10 1g
wrdata loop.dat v(fb) v(amp_inp)
.endc
.end
