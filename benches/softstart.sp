* Licora soft-start filter from ss_run to vref_ss

.include ../circuits/divider.spice
.include ../circuits/shifter.spice
.include fixture.spice
.include sg13g2_stdcell.spice

.param t_ss=2.03u

* ss_run and en_pass through kit buffers, as from the sequencer
vss_run ss_src 0 pwl(0 0 {t_ss} 0 {t_ss+1n} {vlogic})
xbuf_ss   ss_run  ss_src vlogic 0 sg13g2_buf_1
xbuf_pass en_pass vlogic vlogic 0 sg13g2_buf_1
xshift_ss   vlogic vin 0 ss_run  ss_on   ss_off   shifter
xshift_pass vlogic vin 0 en_pass pass_on pass_off shifter

* output held at 1.2 V by a source with the regulator's 300 pF
vout_src vout_src 0 1.2
rout vout_src vout 10
cout vout 0 300p

xdivider vin vout 0 vref vref_ss fb tap_lo tap_hi pass_off ss_on ss_off divider
camp vref_ss 0 20f

.tran 2n 8u
.meas tran tau trig v(ss_run) val=0.5 rise=1 targ v(vref_ss) val=0.3793 rise=1
.meas tran settle trig v(ss_run) val=0.5 rise=1 targ v(vref_ss) val=0.588 rise=1
.meas tran tau_us param='tau*1e6'
.meas tran settle_us param='settle*1e6'
.end
