* ==============================================================================
* licora.spice    Licora regulator top level
* ==============================================================================

.include ea.spice
.include core.spice
.include divider.spice
.include window.spice
.include shifter.spice

* ------------------------------------------------------------------------------
* Closed loop
* ------------------------------------------------------------------------------

.subckt licora vin vout gnd vlogic vref ibias en_bias en_amp en_pass ss_run pg
xcore vin vout gnd vlogic vref ibias en_bias en_amp en_pass ss_run pg fb fb licora_core
.ends licora

* ------------------------------------------------------------------------------
* Core with the feedback input brought out
* ------------------------------------------------------------------------------

* The stability bench drives amp_inp apart from fb to open the loop. In the
* product both ports are the same node.
.subckt licora_core vin vout gnd vlogic vref ibias en_bias en_amp en_pass ss_run pg fb amp_inp

* enable shifters
xshift_bias vlogic vin gnd en_bias bias_on bias_off shifter
xshift_amp  vlogic vin gnd en_amp  amp_on  amp_off  shifter
xshift_pass vlogic vin gnd en_pass pass_on pass_off shifter
xshift_ss   vlogic vin gnd ss_run  ss_on   ss_off   shifter

* regulation loop
xea      vin gnd amp_inp vref_ss gate vout ibias nbias boost_cut bias_on bias_off amp_on amp_off ea
xdrawn   vin gnd gate vout nbias boost_cut amp_on pass_on core
xdivider vin vout gnd vref vref_ss fb tap_lo tap_hi pass_off ss_on ss_off divider
xwindow  vin vlogic gnd vref tap_lo tap_hi nbias amp_on amp_off pg window

* output capacitor, 40 x 7.5 pF
xcout1   vout gnd cap_cmim w=70.7u l=70.7u  $ 40 plates of 70.7 um square give 300 pF at 1.5 fF/um2, each under the 75 um MIM limit
xcout2   vout gnd cap_cmim w=70.7u l=70.7u
xcout3   vout gnd cap_cmim w=70.7u l=70.7u
xcout4   vout gnd cap_cmim w=70.7u l=70.7u
xcout5   vout gnd cap_cmim w=70.7u l=70.7u
xcout6   vout gnd cap_cmim w=70.7u l=70.7u
xcout7   vout gnd cap_cmim w=70.7u l=70.7u
xcout8   vout gnd cap_cmim w=70.7u l=70.7u
xcout9   vout gnd cap_cmim w=70.7u l=70.7u
xcout10  vout gnd cap_cmim w=70.7u l=70.7u
xcout11  vout gnd cap_cmim w=70.7u l=70.7u
xcout12  vout gnd cap_cmim w=70.7u l=70.7u
xcout13  vout gnd cap_cmim w=70.7u l=70.7u
xcout14  vout gnd cap_cmim w=70.7u l=70.7u
xcout15  vout gnd cap_cmim w=70.7u l=70.7u
xcout16  vout gnd cap_cmim w=70.7u l=70.7u
xcout17  vout gnd cap_cmim w=70.7u l=70.7u
xcout18  vout gnd cap_cmim w=70.7u l=70.7u
xcout19  vout gnd cap_cmim w=70.7u l=70.7u
xcout20  vout gnd cap_cmim w=70.7u l=70.7u
xcout21  vout gnd cap_cmim w=70.7u l=70.7u
xcout22  vout gnd cap_cmim w=70.7u l=70.7u
xcout23  vout gnd cap_cmim w=70.7u l=70.7u
xcout24  vout gnd cap_cmim w=70.7u l=70.7u
xcout25  vout gnd cap_cmim w=70.7u l=70.7u
xcout26  vout gnd cap_cmim w=70.7u l=70.7u
xcout27  vout gnd cap_cmim w=70.7u l=70.7u
xcout28  vout gnd cap_cmim w=70.7u l=70.7u
xcout29  vout gnd cap_cmim w=70.7u l=70.7u
xcout30  vout gnd cap_cmim w=70.7u l=70.7u
xcout31  vout gnd cap_cmim w=70.7u l=70.7u
xcout32  vout gnd cap_cmim w=70.7u l=70.7u
xcout33  vout gnd cap_cmim w=70.7u l=70.7u
xcout34  vout gnd cap_cmim w=70.7u l=70.7u
xcout35  vout gnd cap_cmim w=70.7u l=70.7u
xcout36  vout gnd cap_cmim w=70.7u l=70.7u
xcout37  vout gnd cap_cmim w=70.7u l=70.7u
xcout38  vout gnd cap_cmim w=70.7u l=70.7u
xcout39  vout gnd cap_cmim w=70.7u l=70.7u
xcout40  vout gnd cap_cmim w=70.7u l=70.7u

* estimated wire loads
* The pass gate's spread over the array and the sense wiring lie inside the
* drawn core, whose extracted netlist carries them (0.42 pF on the gate). The
* loads below are the wiring between the blocks, cw_gate the route from the
* amplifier's output to the core.
cw_gate    gate      gnd 50f
cw_vout    vout      gnd 2p
cw_fb      fb        gnd 50f
cw_inp     amp_inp   gnd 50f
cw_ss      vref_ss   gnd 50f
cw_tap_lo  tap_lo    gnd 50f
cw_tap_hi  tap_hi    gnd 50f
cw_cut     boost_cut gnd 50f
cw_nbias   nbias     gnd 50f
cw_pg      pg        gnd 50f

.ends licora_core
