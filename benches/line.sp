* Licora output against input supply at 10 mA

.include ../circuits/licora.spice
.include fixture.spice
.include enables_on.spice
.include nodeset_on.spice
.include island_load.spice
.include sg13g2_stdcell.spice

xdut vin vout 0 vlogic vref ibias en_bias en_amp en_pass ss_run pg licora

viset iset 0 dc 10m
xload vout iset island_load

.control
set wr_singlescale
set wr_vecnames
dc vvin 1.6 3.3 0.05
wrdata line.dat v(vout)
.endc
