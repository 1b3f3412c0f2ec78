* Licora output noise at 0.1 and 10 mA, enables held on

.include ../circuits/licora.spice
.include fixture.spice
.include enables_on.spice
.include nodeset_on.spice
.include island_load.spice
.include sg13g2_stdcell.spice

* ngspice refuses .noise under KLU, which this build is compiled with. The
* sparse solver is named here so that no default or added option can
* select KLU for this deck.
.options sparse

xdut vin vout 0 vlogic vref ibias en_bias en_amp en_pass ss_run pg licora

viset iset 0 dc 0.1m
xload vout iset island_load

* lone ladder unit, no DC current, so thermal noise alone
iprobe 0 rnode dc 0 ac 1
xprobe rnode 0 0 rppd w=1u l=31.4u b=3

.control
set wr_singlescale
set wr_vecnames

* supplies held at their DC values, as in psrr.sp
let supply = @vvin[dc]
let logic = @vvlogic[dc]
let reference = @vvref[dc]
alter @vvin[pwl] = [ 0 $&supply 1 $&supply ]
alter @vvlogic[pwl] = [ 0 $&logic 1 $&logic ]
alter @vvref[pwl] = [ 0 $&reference 1 $&reference ]

* ladder unit's impedance and noise, with the temperature for 4kTR
ac dec 10 1k 100k
wrdata rppd_ac.dat v(rnode)
noise v(rnode) iprobe dec 10 1k 100k
setplot noise1
let celsius = 0 * onoise_spectrum + $temp
wrdata rppd_noise.dat onoise_spectrum celsius

* regulator output, referred to the supply source
* ngspice aborts .noise when its input source has no AC value. The fixture's
* supply gets one here only, so that no other bench sees a stray AC input.
alter @vvin[acmag] = 1
op
let vout_light_v = v(vout)
print vout_light_v
noise v(vout) vvin dec 20 10 10meg
setplot noise3
wrdata noise_light.dat onoise_spectrum

alter viset dc=10m
op
let vout_heavy_v = v(vout)
print vout_heavy_v
noise v(vout) vvin dec 20 10 10meg
setplot noise5
wrdata noise_heavy.dat onoise_spectrum
.endc
