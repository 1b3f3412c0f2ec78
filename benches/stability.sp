* Licora loop gain, loop opened at the amplifier's feedback input

.include ../circuits/licora.spice
.include fixture.spice
.include enables_on.spice
.include island_load.spice
.include sg13g2_stdcell.spice

.param iload=1m

xdut vin vout 0 vlogic vref ibias en_bias en_amp en_pass ss_run pg fb amp_inp licora_core

* A cold operating point can land with the shifters off and VOUT negative.
* These starting values steer it to the enabled state that the sources set.
.nodeset v(vout)=1.2 v(fb)=0.6 v(amp_inp)=0.6 v(xdut.vref_ss)=0.6
+ v(xdut.bias_on)={vdd} v(xdut.amp_on)={vdd} v(xdut.pass_on)={vdd} v(xdut.ss_on)={vdd}
+ v(xdut.bias_off)=0 v(xdut.amp_off)=0 v(xdut.pass_off)=0 v(xdut.ss_off)=0

* 100 GOhm from every node, as in nodeset_on.spice
.option rshunt=1e11

viset iset 0 dc {iload}
xload vout iset island_load

* The inductor closes the loop at DC and opens it above 1 mHz. The capacitor
* injects the test signal at the amplifier input.
lbreak fb amp_inp 1t
cinject test amp_inp 1
vtest test 0 dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
ac dec 40 10 1g
wrdata stability.dat v(fb) v(amp_inp)
.endc
