* ==============================================================================
* ea.spice    Folded-cascode error amplifier with boosts and fast paths
* ==============================================================================

.subckt ea vin gnd inp inn out vout ibias nbias boost_cut bias_on bias_off amp_on amp_off

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* bias input
xpin          ibias       nbias       gnd                     rppd         w=0.5u  l=288u  b=0   $ 146 kOhm lifts ibias 0.15 V above nbias to bias the cascode gates
xpin_clamp    ibias       ibias       nbias       gnd         sg13_hv_nmos w=1u    l=1u    ng=1  $ off in operation; bounds ibias when an operating point is sought with an ideal bias source
xdiode        nbias       nbias       gnd         gnd         sg13_hv_nmos w=2u    l=4u    ng=1  $ shared bias input diode, 1 uA
xbias_off     nbias       bias_off    gnd         gnd         sg13_hv_nmos w=1u    l=0.6u  ng=1  $ switch; L 0.6 um for a VIN gate
xcut_sink     boost_cut   nbias       gnd         gnd         sg13_hv_nmos w=0.4u  l=4u    ng=1  $ one fifth of the nbias unit: 0.2 uA holds boost_cut low
xcut_off      boost_cut   amp_off     gnd         gnd         sg13_hv_nmos w=1u    l=0.6u  ng=1  $ switch, holds boost_cut at ground while nbias is off; L 0.6 um for a VIN gate

* master
xmaster_cas   bias_p      ibias       master      gnd         sg13_hv_nmos w=20u   l=1u    ng=1  $ weak inversion cascode, keeps the master drain fixed from 1.6 to 3.3 V
xmaster       master      nbias       gnd         gnd         sg13_hv_nmos w=2u    l=4u    ng=1  $ nbias unit, 1 uA
xmaster_diode bias_p      bias_p      vin         vin         sg13_hv_pmos w=8u    l=2u    ng=1  $ PMOS unit W/L 4 at 1 uA; L 2 um for a tail current flat over VIN
xbias_p_off   bias_p      bias_on     vin         vin         sg13_hv_pmos w=1u    l=0.5u  ng=1  $ switch; L 0.5 um for a VIN gate

* The falling bias_off edge pulls bias_p most of the way to its level. The legs
* then start without waiting for the 1 uA master to slew the line.
xkick_p       bias_off    bias_p                              cap_cmim     w=8.2u  l=8.2u        $ 0.1 pF

* sink bias
xsink_leg     bias_sink   bias_p      vin         vin         sg13_hv_pmos w=16u   l=2u    ng=2  $ two PMOS units, 2 uA
xsink_diode   bias_sink   bias_sink   gnd         gnd         sg13_hv_nmos w=12u   l=4u    ng=2  $ half a sink, 2 uA

* The rising bias_on edge lifts bias_sink (0.85 pF of sink gates) to 0.6 V or
* more, which its 2 uA leg alone would need 0.25 us for. At 3.3 V the excess
* drains through the diode within nanoseconds.
xkick_sink    bias_on     bias_sink                           cap_cmim     w=16.3u l=16.3u       $ 0.4 pF

* nmos cascode bias
xncas_leg     bias_ncas   bias_p      vin         vin         sg13_hv_pmos w=8u    l=2u    ng=1  $ one PMOS unit, 1 uA
xncas_diode   bias_ncas   bias_ncas   gnd         gnd         sg13_hv_nmos w=1u    l=4u    ng=1  $ W/L 0.25 sets the fold nodes at 0.19 to 0.25 V, sinks 50 mV above Vdsat
xncas_off     bias_ncas   amp_off     gnd         gnd         sg13_hv_nmos w=1u    l=0.6u  ng=1  $ switch; L 0.6 um for a VIN gate

* pmos cascode bias
xpcas_leg     bias_pcas   bias_sink   gnd         gnd         sg13_hv_nmos w=6u    l=4u    ng=1  $ half the sink diode, 1 uA
xpcas_diode   bias_pcas   bias_pcas   vin         vin         sg13_hv_pmos w=3u    l=2u    ng=1  $ W/L 1.5 puts the load drains 0.15 to 0.19 V below VIN
xpcas_off     bias_pcas   amp_on      vin         vin         sg13_hv_pmos w=1u    l=0.5u  ng=1  $ switch; L 0.5 um for a VIN gate

* tail bias
* The tail leg mirrors the sink line. The tail therefore cannot start before the
* sinks and overshoot the common source, which would kick inp negative.
xtail_leg     tail_leg    bias_sink   gnd         gnd         sg13_hv_nmos w=12u   l=4u    ng=2  $ same as the sink diode, 2 uA
xtail_leg_cas bias_tail   ibias       tail_leg    gnd         sg13_hv_nmos w=8u    l=1u    ng=1  $ weak inversion cascode, keeps the leg drain fixed over VIN
xtail_diode   bias_tail   bias_tail   vin         vin         sg13_hv_pmos w=16u   l=2u    ng=2  $ two PMOS units, 2 uA
xtail_off     bias_tail   bias_on     vin         vin         sg13_hv_pmos w=1u    l=0.5u  ng=1  $ switch; L 0.5 um for a VIN gate

* ------------------------------------------------------------------------------
* Amplifier
* ------------------------------------------------------------------------------

* input pair
xtail         tail        bias_tail   vin         vin         sg13_hv_pmos w=32u   l=2u    ng=4  $ 4 uA, Vds 0.22 V above Vdsat at slow_cold and 1.6 V
xinp          fold_inp    inp         tail        tail        sg13_hv_pmos w=175u  l=0.7u  ng=14 $ W/L 250 in deep weak inversion, 46 uS; well on the tail; area for 0.4 mV sigma
xinn          fold_inn    inn         tail        tail        sg13_hv_pmos w=175u  l=0.7u  ng=14 $ matched to xinp

* folded cascode
xsink_inp     fold_inp    bias_sink   gnd         gnd         sg13_hv_nmos w=24u   l=4u    ng=3  $ 3.8 uA in moderate inversion, Vdsat 0.14 to 0.17 V; area for 0.7 mV sigma
xsink_inn     fold_inn    bias_sink   gnd         gnd         sg13_hv_nmos w=24u   l=4u    ng=3  $ matched to xsink_inp
xncas_inp     mirror      bias_ncas   fold_inp    gnd         sg13_hv_nmos w=12u   l=0.6u  ng=2  $ weak inversion, Vdsat 0.1 V for an output low end of 0.3 V
xncas_inn     out         bias_ncas   fold_inn    gnd         sg13_hv_nmos w=12u   l=0.6u  ng=2  $ matched to xncas_inp
xpcas_inp     mirror      bias_pcas   load_inp    vin         sg13_hv_pmos w=20u   l=0.5u  ng=2  $ weak inversion, Vdsat 0.13 V for the output high end
xpcas_inn     out         bias_pcas   load_inn    vin         sg13_hv_pmos w=20u   l=0.5u  ng=2  $ matched to xpcas_inp
xload_inp     load_inp    mirror      vin         vin         sg13_hv_pmos w=60u   l=2u    ng=4  $ wide-swing mirror, W/L 30 for Vdsat 0.13 V at fast_hot
xload_inn     load_inn    mirror      vin         vin         sg13_hv_pmos w=60u   l=2u    ng=4  $ matched to xload_inp
xload_off     mirror      amp_on      vin         vin         sg13_hv_pmos w=1u    l=0.5u  ng=1  $ switch; L 0.5 um for a VIN gate

* miller compensation
xcc1          vout        zero                                cap_cmim     w=57.7u l=57.7u       $ 5 pF, half of Cc, crossover 0.30 to 0.36 MHz; two plates under the 75 um MIM limit
xcc2          vout        zero                                cap_cmim     w=57.7u l=57.7u       $ 5 pF
xrz           zero        out         gnd                     rppd         w=1u    l=19u   b=0   $ 4.95 kOhm, zero near 3 MHz

* ------------------------------------------------------------------------------
* Slew boost
* ------------------------------------------------------------------------------

* detector
xdetect_tail  detect_tail bias_tail   vin         vin         sg13_hv_pmos w=16u   l=2u    ng=2  $ two PMOS units, 2 uA
xdetect_inp   detect      inp         detect_tail detect_tail sg13_hv_pmos w=20u   l=1u    ng=1  $ a third of xdetect_inn: it outweighs the reference only 30 to 40 mV below inn
xdetect_inn   gnd         inn         detect_tail detect_tail sg13_hv_pmos w=60u   l=1u    ng=6  $ three times xdetect_inp
xdetect_ref   detect      bias_sink   gnd         gnd         sg13_hv_nmos w=4.8u  l=4u    ng=1  $ 0.8 uA, 40 % of the detector tail

* boost output
xboost_diode  detect      detect      gnd         gnd         sg13_hv_nmos w=1u    l=0.5u  ng=1  $ takes the detector excess, at most 1.2 uA
xboost        out         detect      gnd         gnd         sg13_hv_nmos w=150u  l=0.5u  ng=15 $ ratio 150, 100 to 170 uA of sink at full error
xboost_cut    detect      boost_cut   gnd         gnd         sg13_hv_nmos w=1u    l=0.6u  ng=1  $ switch; L 0.6 um for a VIN gate
xboost_off    detect      amp_off     gnd         gnd         sg13_hv_nmos w=1u    l=0.6u  ng=1  $ switch; L 0.6 um for a VIN gate

* ------------------------------------------------------------------------------
* Pull-up boost
* ------------------------------------------------------------------------------

* A second skewed pair, so the boost starts about 10 mV above inn on fb and
* never overlaps the sink boost, which starts 30 to 40 mV below.

xup_tail      up_tail     bias_tail   vin         vin         sg13_hv_pmos w=8u    l=2u    ng=1  $ one PMOS unit, 1 uA
xup_inp       gnd         inp         up_tail     up_tail     sg13_hv_pmos w=27u   l=1u    ng=3  $ 1.35 times xup_inn: the halves meet 10 mV above inn
xup_inn       up_sense    inn         up_tail     up_tail     sg13_hv_pmos w=20u   l=1u    ng=2  $ reference side
xup_ref       up_sense    bias_sink   gnd         gnd         sg13_hv_nmos w=3u    l=4u    ng=1  $ 0.5 uA, half the tail
xup_diode     up_sense    up_sense    gnd         gnd         sg13_hv_nmos w=1u    l=0.5u  ng=1  $ takes the excess
xup_mirror    up_pgate    up_sense    gnd         gnd         sg13_hv_nmos w=16u   l=0.5u  ng=2  $ ratio 16
xup_pdiode    up_pgate    up_pgate    vin         vin         sg13_hv_pmos w=2u    l=0.5u  ng=1  $ small diode for a fast node
xup_boost     out         up_pgate    vin         vin         sg13_hv_pmos w=16u   l=0.5u  ng=2  $ ratio 8, about 20 gm1; 16 relayed at 10 mA as VIN rose
xup_off       up_sense    amp_off     gnd         gnd         sg13_hv_nmos w=1u    l=0.6u  ng=1  $ switch; L 0.6 um for a VIN gate

* The mirror's leakage at fast_hot reached the gate eight times over and moved
* VOUT with VIN. A small source into the diode takes it up, and carries no
* current at rest, since the diode then sits at VIN.
xup_bleed     up_pgate    bias_p      vin         vin         sg13_hv_pmos w=2u    l=2u    ng=1  $ quarter PMOS unit, 0.25 uA, 16 nA of detector excess

* ------------------------------------------------------------------------------
* Ripple cancellation
* ------------------------------------------------------------------------------

* rc_in sits one Vsg below VIN, held by the diode and the common-gate device,
* both at 3 uA, so Cs to ground carries Cs dVIN/dt. A rising VIN draws that
* current through the diode and takes it from the common gate, a falling VIN
* the reverse, so the input has no dead zone. The diode is copied once as the
* push and the common gate's current once as the pull, so the gate takes
* Cs dVIN/dt, the charge that Cc and the pass device's drain need to hold Vsg
* as VIN moves. Unity copies let the mirror devices be large for matching
* without loading rc_in beyond Cs.

* input bias
xrc_refsrc    rc_refd     bias_p      vin         vin         sg13_hv_pmos w=2.15u l=2u    ng=1  $ 0.27 of the PMOS unit, 0.27 uA
xrc_refd      rc_refd     rc_refd     gnd         gnd         sg13_hv_nmos w=10u   l=2u    ng=1  $ weak inversion, so its copy stays saturated with rc_bias at 0.15 V (slow_cold, 1.6 V)
xrc_ref       rc_bias     rc_refd     gnd         gnd         sg13_hv_nmos w=10u   l=2u    ng=1  $ unity copy
xrc_btop      rc_bmid     rc_bmid     vin         vin         sg13_hv_pmos w=8u    l=1u    ng=1  $ a twelfth of xrc_pdiode, so the input stack carries twelve times the reference
xrc_bbot      rc_bias     rc_bias     rc_bmid     rc_bmid     sg13_hv_pmos w=8u    l=1u    ng=1  $ a twelfth of xrc_cg
xrc_bias_byp  vin         rc_bias                             cap_cmim     w=25.8u l=25.8u       $ 1 pF, rc_bias follows VIN above the stack's pole and through a 1 us fall
xrc_off       rc_bias     bias_on     vin         vin         sg13_hv_pmos w=1u    l=0.5u  ng=1  $ switch, holds the common gate off; L 0.5 um for a VIN gate

* start
* rc_in must reach its level before amp_on enables the outputs, since a
* settling rc_in is taken as a change of VIN and drives the gate. For the one
* clock between bias_on and amp_on two switch pairs drag rc_bias and rc_in
* toward ground, with the diode's cascode still off, so nothing conducts from
* VIN. At amp_on the diode lifts rc_in back from below within about 0.6 us,
* as the gate leaves VIN. Its last 30 to 95 mV of settling, over about 2 us,
* lifts VOUT near the end of the wake-up, which the model carries.
xrc_start_on  rc_bias     bias_on     rc_start    gnd         sg13_hv_nmos w=1u    l=0.6u  ng=1  $ switch; L 0.6 um for a VIN gate
xrc_start_off rc_start    amp_off     gnd         gnd         sg13_hv_nmos w=1u    l=2u    ng=1  $ switch, L 2 um holds the pull on the diodes to tens of uA at 3.3 V
xrc_drain_on  rc_in       bias_on     rc_drain    gnd         sg13_hv_nmos w=4u    l=0.6u  ng=1  $ switch, empties Cs within the clock at slow_cold; L 0.6 um for a VIN gate
xrc_drain_off rc_drain    amp_off     gnd         gnd         sg13_hv_nmos w=4u    l=0.6u  ng=1  $ switch; L 0.6 um for a VIN gate

* class-AB input
xrc_cs1       rc_in       gnd                                 cap_cmim     w=57.7u l=57.7u       $ 5 pF, as a Cc plate; the two match Cc, and more overcorrected a 1 us fall of VIN
xrc_cs2       rc_in       gnd                                 cap_cmim     w=57.7u l=57.7u       $ 5 pF
xrc_pdiode    rc_pdc      rc_in       vin         vin         sg13_hv_pmos w=96u   l=1u    ng=12  $ weak inversion at the fold loads' density, so bias_pcas fits; area for 1.8% match
xrc_pd_cas    rc_in       bias_pcas   rc_pdc      vin         sg13_hv_pmos w=33u   l=0.5u  ng=3  $ same as xrc_push_cas, so the diode sees the push device's drain
xrc_cg        rc_cgd      rc_bias     rc_in       rc_in       sg13_hv_pmos w=96u   l=1u    ng=12  $ same as the diode, well on its source
xrc_up_off    rc_in       bias_on     vin         vin         sg13_hv_pmos w=1u    l=0.5u  ng=1  $ switch; L 0.5 um for a VIN gate

* push
xrc_push      rc_push     rc_in       vin         vin         sg13_hv_pmos w=96u   l=1u    ng=12  $ unity copy of the diode
xrc_push_cas  out         bias_pcas   rc_push     vin         sg13_hv_pmos w=33u   l=0.5u  ng=3  $ weak inversion cascode, holds the push current flat as the gate moves

* pull
xrc_dn_cas    rc_cgd      bias_ncas   rc_dnc      gnd         sg13_hv_nmos w=10u   l=0.6u  ng=1  $ same as xrc_pull_cas, so the diode sees the pull device's drain
xrc_dndiode   rc_dnc      rc_cgd      gnd         gnd         sg13_hv_nmos w=256u  l=2u    ng=32  $ weak inversion; area for the 0.3 uA rest-current row at 3 sigma
xrc_pull      rc_pull     rc_cgd      gnd         gnd         sg13_hv_nmos w=256u  l=2u    ng=32  $ unity copy of the diode
xrc_pull_cas  out         bias_ncas   rc_pull     gnd         sg13_hv_nmos w=10u   l=0.6u  ng=1  $ weak inversion cascode, density of the fold cascodes
xrc_dn_off    rc_cgd      amp_off     gnd         gnd         sg13_hv_nmos w=1u    l=0.6u  ng=1  $ switch; L 0.6 um for a VIN gate

* ------------------------------------------------------------------------------
* Output shunt
* ------------------------------------------------------------------------------

* A rise of VOUT faster than 5 V/us drives its excess current through xshunt_cap
* into the diode, and the shunt takes 1000 times that from VOUT. With 8 pF the
* shunt acts as 8 nF, so a released short lifts VOUT at about 3 V/us instead of
* 90 V/us. The node rests at ground, so the shunt draws nothing at rest.

xshunt_cap    vout        shunt_in                            cap_cmim     w=73u   l=73u         $ 8 pF
xshunt_diode  shunt_in    shunt_in    gnd         gnd         sg13_hv_nmos w=1u    l=0.45u ng=1  $ unit
xshunt        vout        shunt_in    gnd         gnd         sg13_hv_nmos w=1000u l=0.45u ng=100 $ ratio 1000, 27 mA near 1 V of gate; gate never above VOUT, so L 0.45 um
xshunt_off    shunt_in    amp_off     gnd         gnd         sg13_hv_nmos w=1u    l=0.6u  ng=1  $ switch; L 0.6 um for a VIN gate

* limit flag
xcut_invp     cut_b       boost_cut   vin         vin         sg13_hv_pmos w=1u    l=0.5u  ng=1  $ minimum inverter
xcut_invn     cut_b       boost_cut   gnd         gnd         sg13_hv_nmos w=1u    l=0.6u  ng=1  $ minimum inverter; L 0.6 um for a VIN gate

* dead zone
* The sinks hold the node at ground below 5 V/us, so the wake-up's 2.4 to
* 4.5 V/us never reaches the shunt. While the current limit acts, only the
* first sink stays and the dead zone drops to 1 V/us for the recovery.
xdz_src       dz          bias_p      vin         vin         sg13_hv_pmos w=4u    l=2u    ng=1  $ half a PMOS unit, 0.5 uA
xdz_diode     dz          dz          gnd         gnd         sg13_hv_nmos w=0.5u  l=0.5u  ng=1  $ unit
xdz_sink      shunt_in    dz          gnd         gnd         sg13_hv_nmos w=8u    l=0.5u  ng=1  $ ratio 16, 8 uA is 1 V/us on 8 pF
xdz_sink_cut  shunt_in    dz          dz_cut      gnd         sg13_hv_nmos w=32u   l=0.5u  ng=4  $ ratio 64, 32 uA more for 5 V/us
xdz_cut       dz_cut      cut_b       gnd         gnd         sg13_hv_nmos w=10u   l=0.6u  ng=1  $ switch, wide against the 32 uA; L 0.6 um for a VIN gate

* floor
* While the current limit acts, a follower holds the node just below
* conduction, so the shunt answers a release within a few ns. The node starts
* from ground otherwise, and VOUT would pass 1.26 V before the shunt conducts.
xfloor_src    floor_top   bias_p      vin         vin         sg13_hv_pmos w=8u    l=2u    ng=1  $ PMOS unit, 1 uA
xfloor_sw     floor_gate  cut_b       floor_top   vin         sg13_hv_pmos w=1u    l=0.5u  ng=1  $ switch; PMOS, so the stack keeps its headroom at 1.6 V
xfloor_fdiode floor_gate  floor_gate  floor_mid   gnd         sg13_hv_nmos w=66.5u l=0.6u  ng=5  $ 50 follower units, 0.02 uA each
xfloor_ddiode floor_mid   floor_mid   gnd         gnd         sg13_hv_nmos w=50u   l=0.45u ng=5  $ 50 shunt diode units, 0.02 uA each
xfloor_supply floor_drain cut_b       vin         vin         sg13_hv_pmos w=4u    l=0.5u  ng=1  $ switch; the follower would leak 40 nA from VIN at fast_hot
xfloor        floor_drain floor_gate  shunt_in    gnd         sg13_hv_nmos w=533u  l=0.6u  ng=40 $ 400 units carry the 8 uA sink at 0.02 uA each, so the shunt idles near 20 uA
xfloor_clear  floor_gate  cut_b       gnd         gnd         sg13_hv_nmos w=1u    l=0.6u  ng=1  $ switch; L 0.6 um for a VIN gate

* gate pull-up
* After a short opens, the pass gate must rise about 0.7 V, twice what Cc
* couples from VOUT. The shunt current beyond 2 mA lifts it while the limit
* flag lasts. Outside a limit event the path stays off, since at 10 mA it
* relayed with the sink boost as VIN rose.
xrise_copy    rise_out    shunt_in    rise_src    gnd         sg13_hv_nmos w=2u    l=0.9u  ng=1  $ W/L of the diode; L 0.9 um holds the copy within the replica at 0.8 V below VIN of drain
xrise_sw      rise_src    boost_cut   gnd         gnd         sg13_hv_nmos w=4u    l=0.6u  ng=1  $ switch; L 0.6 um for a VIN gate
xrise_replica rise_out    bias_p      vin         vin         sg13_hv_pmos w=16u   l=2u    ng=2  $ two PMOS units, 2 uA, 100 times the floor
xrise_pdiode  rise_out    rise_out    vin         vin         sg13_hv_pmos w=1u    l=0.5u  ng=1  $ unit
xrise_boost   out         rise_out    vin         vin         sg13_hv_pmos w=192u  l=0.5u  ng=24 $ ratio 192; 32 left the release at 1.29 V at typ, 96 at 1.24 V

.ends ea
