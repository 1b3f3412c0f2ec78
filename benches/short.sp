* Licora current limit into a short to 0.6 V

.include ../circuits/licora.spice
.include fixture.spice
.include sequencer.spice
.include sg13g2_stdcell.spice

* short_at_wake = 1 closes the short before enable, 0 after the wake-up.
.param short_at_wake=0
.param t_short={short_at_wake > 0.5 ? 2u : 10u}
.param t_open=15u

xdut vin vout 0 vlogic vref ibias en_bias en_amp en_pass ss_run pg licora

* 0.1 mA pre-load, as a 12 kOhm resistor held apart for its current
vpreload vout preload 0
rpreload preload 0 12k

* short to 0.6 V through 1 Ohm
vshort_ctl short_on 0 pwl(0 0 {t_short} 0 {t_short+10n} 1 {t_open} 1 {t_open+10n} 0)
vshort short_src 0 0.6
rshort short_src short_end 1
sshort vout short_end short_on 0 switch
.model switch sw(vt=0.5 vh=0.01 ron=1m roff=1g)

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(vlogic) v(ss_run) v(ready) v(short_on) i(vshort) i(vpreload)
tran 2n 19u 0 5n
wrdata short.dat v(vout) v(vlogic) v(ss_run) v(ready) v(short_on) i(vshort) i(vpreload)
.endc
