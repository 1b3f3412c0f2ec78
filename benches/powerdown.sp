* Licora power-down current with the bias source off and the routed sequencer

.include ../circuits/licora.spice
.include fixture.spice
.include sg13g2_stdcell.spice
.include ../build/seq/licora_seq_routed.spice

* en stays low and the bias source is off
.param t_en=1 ibias_on=0

xdut vin vout 0 vlogic vref ibias en_bias en_amp en_pass ss_run pg licora
rload vout 0 12k

* ------------------------------------------------------------------------------
* Routed sequencer, kit cells at transistor level
* ------------------------------------------------------------------------------

* The sequencer's own ammeter, so that its VLOGIC current reads apart
vseq vlogic vlogic_seq 0
xseq clk en q_en_amp q_en_bias q_en_pass pg ready rst_n q_ss_run timeout vlogic_seq 0 licora_seq

* output buffers
xbuf_bias en_bias q_en_bias vlogic 0 sg13g2_buf_1
xbuf_amp  en_amp  q_en_amp  vlogic 0 sg13g2_buf_1
xbuf_pass en_pass q_en_pass vlogic 0 sg13g2_buf_1
xbuf_ss   ss_run  q_ss_run  vlogic 0 sg13g2_buf_1

* wiring to the regulator
cw_en_bias en_bias 0 20f
cw_en_amp  en_amp  0 20f
cw_en_pass en_pass 0 20f
cw_ss_run  ss_run  0 20f
cw_ready   ready   0 10f
cw_timeout timeout 0 10f

.control
set wr_singlescale
set wr_vecnames
save i(vvin) i(vvlogic) i(vvref) i(vseq) v(xseq.gclk)
* A step of up to 50 ns stopped the run at typ at a clock edge, with the
* timestep too small, so the step is held to 5 ns.
tran 5n 20u 0 5n
wrdata powerdown.dat i(vvin) i(vvlogic) i(vvref) i(vseq) v(xseq.gclk)
.endc
