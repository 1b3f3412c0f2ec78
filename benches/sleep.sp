* Licora supply current over 10 ms of power-down after regulation

.include ../circuits/licora.spice
.include sg13g2_stdcell.spice

.param vdd=3.3 vlogic=1.32 t_ramp=1u t_en=3u t_off=20u t_sleep=10m

* supplies and reference, as the fixture wires them
vvin    vin_src 0 pwl(0 0 {t_ramp} {vdd})
rvin    vin_src vin_l 0.5
lvin    vin_l vin 5n
vvlogic vlogic_src 0 pwl(0 0 {t_ramp} {vlogic})
rvlogic vlogic_src vlogic 10
vvref   vref_src 0 pwl(0 0 {t_ramp} 0.6)
rvref   vref_src vref 1k

* The bias source turns off with the enables.
iibias  0 ibias pwl(0 0 {t_ramp} 1u {t_off} 1u {t_off+10n} 0)
ribias  ibias 0 100meg
cibias  ibias 0 0.2p

* The four enables rise and fall together through the kit output buffers.
* The sequencer's own power-down current is the powerdown bench's.
ven     en_src 0 pwl(0 0 {t_en} 0 {t_en+2n} {vlogic} {t_off} {vlogic} {t_off+2n} 0)
ren     en_src en 100
cen     en 0 10f
xbuf_bias en_bias en vlogic 0 sg13g2_buf_1
xbuf_amp  en_amp  en vlogic 0 sg13g2_buf_1
xbuf_pass en_pass en vlogic 0 sg13g2_buf_1
xbuf_ss   ss_run  en vlogic 0 sg13g2_buf_1
cw_en_bias en_bias 0 20f
cw_en_amp  en_amp  0 20f
cw_en_pass en_pass 0 20f
cw_ss_run  ss_run  0 20f

xdut vin vout 0 vlogic vref ibias en_bias en_amp en_pass ss_run pg licora
rload vout 0 240

* No shunt resistance is set, since the nodes that float in power-down are
* what this bench is for. Steps of up to 10 us follow their leakage.
.tran 10u {t_off+t_sleep+10u} 0 10u

.control
set wr_singlescale
set wr_vecnames
save i(vvin) i(vvlogic) i(vvref) v(en) v(vout) v(xdut.xcore.boost_cut)
run
wrdata sleep.dat i(vvin) i(vvlogic) i(vvref) v(en) v(vout) v(xdut.xcore.boost_cut)
.endc
