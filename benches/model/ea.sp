* Licora model fit: bias settling, gate travel, boost current and Miller capacitance

.include ../../circuits/ea.spice
.include ../../circuits/core.spice
.include ../../circuits/shifter.spice
.include ../../circuits/divider.spice
.include sg13g2_stdcell.spice

.param vdd=2.5 vlogic=1.2

* ------------------------------------------------------------------------------
* Supplies, bias and enables
* ------------------------------------------------------------------------------

* Supplies ramp up in 1 us as in the fixture. Started at full VIN, the
* boost_cut node powered up high with the bias off, and at fast_hot its 0.2 uA
* hold took 0.8 us to pull it down, which held the boost off.
vvin  vin_src 0 pwl(0 0 1u {vdd})
rvin  vin_src vin 0.5
vvlogic vlogic_src 0 pwl(0 0 1u {vlogic})
rvlogic vlogic_src vlogic 10

* 1 uA into each amplifier's bias input, as from the fixture
iibias_a 0 ibias_a 1u
ribias_a ibias_a 0 100meg
cibias_a ibias_a 0 0.2p
iibias_b 0 ibias_b 1u
ribias_b ibias_b 0 100meg
cibias_b ibias_b 0 0.2p

* enables one clock apart through the kit buffers and the shifters, as the
* sequencer gives them
ven_bias bias_src 0 pwl(0 0 2.2u 0 2.201u {vlogic})
ven_amp  amp_src  0 pwl(0 0 2.3u 0 2.301u {vlogic})
ven_pass pass_src 0 pwl(0 0 2.4u 0 2.401u {vlogic})
vss_run  ss_src   0 pwl(0 0 2.5u 0 2.501u {vlogic})
xbuf_bias en_bias bias_src vlogic 0 sg13g2_buf_1
xbuf_amp  en_amp  amp_src  vlogic 0 sg13g2_buf_1
xbuf_pass en_pass pass_src vlogic 0 sg13g2_buf_1
xbuf_ss   ss_run  ss_src   vlogic 0 sg13g2_buf_1
cw_en_bias en_bias 0 20f
cw_en_amp  en_amp  0 20f
cw_en_pass en_pass 0 20f
cw_ss_run  ss_run  0 20f
xshift_bias vlogic vin 0 en_bias bias_on bias_off shifter
xshift_amp  vlogic vin 0 en_amp  amp_on  amp_off  shifter
xshift_pass vlogic vin 0 en_pass pass_on pass_off shifter
xshift_ss   vlogic vin 0 ss_run  ss_on   ss_off   shifter

* reference, 1 kOhm source
vvref vref_src 0 pwl(0 0 1u 0.6)
rvref vref_src vref 1k

* ------------------------------------------------------------------------------
* Gate free: amplifier, drawn core and soft-start, output held at ground
* ------------------------------------------------------------------------------

* The divider's soft-start drives the reference input and its ladder the
* feedback input, so the gate leaves VIN as in a wake-up, with the bias lines
* still settling. VOUT is held at ground, so the loop stays open.
xdivider_a vin vout_a 0 vref ss_a fb_a tap_lo_a tap_hi_a pass_off ss_on ss_off divider
xea_a   vin 0 fb_a ss_a gate_a vout_a ibias_a nbias_a cut_a bias_on bias_off amp_on amp_off ea
xcore_a vin 0 gate_a vout_a nbias_a cut_a amp_on pass_on core
cw_gate_a gate_a 0 50f
cw_cut_a  cut_a  0 50f
cw_fb_a   fb_a   0 50f
cw_ss_a   ss_a   0 50f
vout_a  vout_a_src 0 0
rout_a  vout_a_src vout_a 1

* ------------------------------------------------------------------------------
* Gate held: amplifier alone
* ------------------------------------------------------------------------------

* The gate is held halfway down its travel, so the source takes the boost
* current. Both inputs start at 0.25 V, where they sit while VOUT follows the
* soft-start, and the reference input rises through 100 kOhm and 5 pF, the
* soft-start's own filter, so the boost answers an error as fast as at
* wake-up. VOUT then ramps at 0.5 V/us, and the change of the source current
* gives the capacitance from VOUT to the gate.
vfb_b   fb_b_src 0 0.25
rfb_b   fb_b_src fb_b 1k
vss_b   ss_b_src 0 pwl(0 0.25 3.5u 0.25 3.51u 0.6)
rss_b   ss_b_src ss_b 100k
css_b   ss_b 0 5p
xea_b   vin 0 fb_b ss_b gate_b vout_b ibias_b nbias_b cut_b bias_on bias_off amp_on amp_off ea
cw_cut_b cut_b 0 50f
vhold_b hold_b 0 pwl(0 0 1u {vdd-0.8})
rhold_b hold_b gate_b 1
vout_b  vout_b_src 0 pwl(0 0 6.3u 0 7.3u 0.5)
rout_b  vout_b_src vout_b 1

.control
set wr_singlescale
set wr_vecnames
save v(vin) v(vlogic) v(en_bias) v(amp_on) v(xea_a.rc_in) v(ss_on) v(nbias_a) v(gate_a) v(ss_a) v(ss_b) i(vout_a) i(vhold_b) v(vout_b) @n.xea_b.xrc_push.nsg13_hv_pmos[ids] @n.xea_b.xrc_pull.nsg13_hv_nmos[ids]
tran 1n 7.5u 0 2n
* the held copy's ripple-cancellation stage, whose net output current into the
* held gate is not the amplifier's and is taken out of the held current
let stage_b = @n.xea_b.xrc_push.nsg13_hv_pmos[ids] - @n.xea_b.xrc_pull.nsg13_hv_nmos[ids]
wrdata ea.dat v(vin) v(vlogic) v(en_bias) v(amp_on) v(xea_a.rc_in) v(ss_on) v(nbias_a) v(gate_a) v(ss_a) v(ss_b) i(vout_a) i(vhold_b) v(vout_b) stage_b
.endc
.end
