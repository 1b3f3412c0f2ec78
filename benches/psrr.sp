* Licora supply rejection at 0.1 and 10 mA, enables held on

.include ../circuits/licora.spice
.include fixture.spice
.include enables_on.spice
.include nodeset_on.spice
.include island_load.spice
.include sg13g2_stdcell.spice

vvin_ac vin_ac 0 dc 0 ac 1

xdut vin_sum vout 0 vlogic vref ibias en_bias en_amp en_pass ss_run pg licora

viset iset 0 dc 0.1m
xload vout iset island_load

* ripple added in series with the supply
esum vin_sum vin vin_ac 0 1

.control
set wr_singlescale
set wr_vecnames

* At 10 mA some mismatch samples' operating points fail Newton, gmin and
* source stepping, and ngspice then takes them from a transient that starts
* at the supplies' time-zero values, which are 0 V in the fixture. The
* supplies are held at their DC values, so that such a transient finds the
* regulating state, and each load's output is printed for measure.py.
let supply = @vvin[dc]
let logic = @vvlogic[dc]
let reference = @vvref[dc]
alter @vvin[pwl] = [ 0 $&supply 1 $&supply ]
alter @vvlogic[pwl] = [ 0 $&logic 1 $&logic ]
alter @vvref[pwl] = [ 0 $&reference 1 $&reference ]

op
let vout_light_v = v(vout)
print vout_light_v
ac dec 20 10 10meg
wrdata psrr_light.dat v(vout) v(vin_sum)

alter viset dc=10m
op
let vout_heavy_v = v(vout)
print vout_heavy_v
ac dec 20 10 10meg
wrdata psrr_heavy.dat v(vout) v(vin_sum)
.endc
