* Licora model fit: soft-start and its shifter

.include ../../circuits/divider.spice
.include ../../circuits/shifter.spice
.include ../fixture.spice
.include sg13g2_stdcell.spice

* ss_run and en_pass through kit buffers, as from the sequencer; ss_run falls
* again for the shifter's falling delay
vss_run ss_src 0 pwl(0 0 2.03u 0 2.031u {vlogic} 6u {vlogic} 6.001u 0)
xbuf_ss   ss_run  ss_src vlogic 0 sg13g2_buf_1
xbuf_pass en_pass vlogic vlogic 0 sg13g2_buf_1
cw_ss_run ss_run 0 20f
xshift_ss   vlogic vin 0 ss_run  ss_on   ss_off   shifter
xshift_pass vlogic vin 0 en_pass pass_on pass_off shifter

* output held at 1.2 V by a source with the regulator's 300 pF
vout_src vout_src 0 1.2
rout vout_src vout 10
cout vout 0 300p

xdivider vin vout 0 vref vref_ss fb tap_lo tap_hi pass_off ss_on ss_off divider
camp vref_ss 0 20f

.control
set wr_singlescale
set wr_vecnames
save v(vin) v(vlogic) v(ss_run) v(ss_on) v(vref_ss)
tran 2n 7u 0 5n
wrdata softstart.dat v(vin) v(vlogic) v(ss_run) v(ss_on) v(vref_ss)
.endc
.end
