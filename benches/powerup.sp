* Licora power-up with the logic supply absent

.include ../circuits/licora.spice
.include enables_on.spice
.include sg13g2_stdcell.spice

.param vdd=3.3 ramp=1u

* input supply ramps while VLOGIC stays at ground
vvin    vin_src 0 pwl(0 0 {ramp} {vdd})
rvin    vin_src vin 0.5
vvlogic vlogic 0 0
vvref   vref_src 0 pwl(0 0 {ramp} 0.6)
rvref   vref_src vref 1k
iibias  0 ibias pwl(0 0 {ramp} 1u)
ribias  ibias 0 100meg

xdut vin vout 0 vlogic vref ibias en_bias en_amp en_pass ss_run pg licora
rload vout 0 12k

* The kit buffers' inner nodes float while VLOGIC is absent. On the 10 ms ramp
* at -20 C, steps of up to 0.4 ms lost ngspice's timestep on one of them in
* some samples, so the step is held to a thousandth of the ramp.
.tran {ramp/200} {2*ramp+2u} 0 {ramp/1000}

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(xdut.xcore.bias_on) v(xdut.xcore.amp_on) v(xdut.xcore.pass_on) v(xdut.xcore.ss_on)
run
wrdata powerup.dat v(vout) v(xdut.xcore.bias_on) v(xdut.xcore.amp_on) v(xdut.xcore.pass_on) v(xdut.xcore.ss_on)
.endc
