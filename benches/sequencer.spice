* ==============================================================================
* sequencer.spice    Sequencer RTL under d_cosim with kit output buffers
* ==============================================================================

* One threshold for both levels, so the bridges never pass an unknown state.
* With a band between in_low and in_high, each clock edge reached Icarus as
* two edges (0 to x to 1) and every flop stepped twice a cycle.
.model seq_in adc_bridge(in_low={0.5*vlogic} in_high={0.5*vlogic} rise_delay=10p fall_delay=10p)
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/licora_seq.vvp"]
.model seq_out dac_bridge(out_low=0 out_high={vlogic} t_rise=100p t_fall=100p)

* Icarus under d_cosim takes an input's value at time zero without an event,
* so flops whose asynchronous clear is low from the start are never cleared
* and stay unknown. A 10 ns pulse ORed into the bridged rst_n gives the clear
* a falling edge while VLOGIC is still ramping.
.model seq_or d_or(rise_delay=10p fall_delay=10p)
vpor por 0 pwl(0 1 10n 1 11n 0)
aseq_in  [clk rst_n en pg] [d_clk d_rst_n d_en d_pg] seq_in
apor     [por] [d_por] seq_in
aseq_rst [d_rst_n d_por] d_rst_seq seq_or
aseq     [d_clk d_rst_seq d_en d_pg] [d_en_bias d_en_amp d_en_pass d_ss_run d_ready d_timeout] seq_rtl
aseq_out [d_en_bias d_en_amp d_en_pass d_ss_run d_ready d_timeout] [q_en_bias q_en_amp q_en_pass q_ss_run ready timeout] seq_out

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
