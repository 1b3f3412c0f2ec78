* Routed sequencer wake-up with en at one phase of the clock

* ==============================================================================
* sequence_phases.sp    Routed sequencer enables against the phase of en
* ==============================================================================

.include fixture.spice
.include sg13g2_stdcell.spice
.include ../build/seq/licora_seq_routed.spice

* en rises phase after the rising clock edge at 750 ns. The clock is high from
* 0.5 to 50.5 ns after that edge, so a phase in that span cuts the first gated
* pulse short.
.param t_ramp=0.2u t_rst=0.4u phase=25n ibias_on=0
.param t_en={750n+phase}

* VLOGIC decoupling
cvlogic vlogic 0 100p

* pg stays low, so ready and the counts stay idle
vpg pg_src 0 0
rpg pg_src pg 100
cpg pg 0 10f

* ------------------------------------------------------------------------------
* Routed sequencer, kit cells at transistor level
* ------------------------------------------------------------------------------

xseq clk en q_en_amp q_en_bias q_en_pass pg ready rst_n q_ss_run timeout vlogic 0 licora_seq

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
save v(vlogic) v(clk) v(rst_n) v(en) v(en_bias) v(en_amp) v(en_pass) v(ss_run) v(xseq.gclk)
* Gear integration stopped at clock edges with the timestep too small at node
* vlogic, at every corner with a step of up to 1 ns and in one run of 15 with
* 0.2 ns, so this deck integrates by the trapezoidal rule. That still stopped
* at fast_hot with en at 5, 48 and 52 ns with 0.2 ns, so the step is held to
* 0.1 ns and every node gets 1 TOhm to ground, as the analog decks get 100 GOhm.
.option method=trap rshunt=1e12
tran 0.1n 2u 0 0.1n
wrdata sequence_phases.dat v(vlogic) v(clk) v(rst_n) v(en) v(en_bias) v(en_amp) v(en_pass) v(ss_run) v(xseq.gclk)
.endc

.end
