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
ac dec 10 10 10meg
wrdata psrr_light.dat v(vout) v(vin_sum)
alter viset dc=10m
ac dec 10 10 10meg
wrdata psrr_heavy.dat v(vout) v(vin_sum)
.endc
