* Licora loop gain, loop opened at the amplifier's feedback input

.include ../circuits/licora.spice
.include fixture.spice
.include enables_on.spice
.include sg13g2_stdcell.spice

.param iload=1m

xdut vin vout 0 vlogic vref ibias en_bias en_amp en_pass ss_run pg fb amp_inp licora_core
iload vout 0 dc {iload}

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
