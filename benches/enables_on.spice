* ==============================================================================
* enables_on.spice    Enables held high through the kit output buffers
* ==============================================================================

xbuf_bias en_bias vlogic vlogic 0 sg13g2_buf_1
xbuf_amp  en_amp  vlogic vlogic 0 sg13g2_buf_1
xbuf_pass en_pass vlogic vlogic 0 sg13g2_buf_1
xbuf_ss   ss_run  vlogic vlogic 0 sg13g2_buf_1

cw_en_bias en_bias 0 20f
cw_en_amp  en_amp  0 20f
cw_en_pass en_pass 0 20f
cw_ss_run  ss_run  0 20f
