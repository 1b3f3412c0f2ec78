* Licora drawn core current limit into a short to 0.6 V

.include ../circuits/core.spice

.param vdd=2.5 t_ramp=1u

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

* input supply, 0.5 Ohm and 5 nH of wiring
vvin vin_src 0 dc {vdd} pwl(0 0 {t_ramp} {vdd})
rvin vin_src vin_l 0.5
lvin vin_l vin 5n

* 1 uA bias into the amplifier's nbias diode
iibias 0 nbias pwl(0 0 {t_ramp} 1u)
ribias nbias 0 100meg
cibias nbias 0 0.2p
xdiode nbias nbias 0 0 sg13_hv_nmos w=2u l=4u ng=1 $ the amplifier's nbias unit

* enables high as in regulation, through the shifters' output resistance
ramp_on  vin amp_on  10k
rpass_on vin pass_on 10k

* ------------------------------------------------------------------------------
* Amplifier output stage on the pass gate
* ------------------------------------------------------------------------------

* sink
xsink gate nbias 0 0 sg13_hv_nmos w=8u l=4u ng=4 $ four nbias units, 4 uA

* The boost detector is fully tipped while the output is shorted, so its
* excess current of 1.2 uA feeds the boost diode, as in the amplifier.
xdet_leg   det_p  nbias  0   0   sg13_hv_nmos w=2u   l=4u   ng=1 $ one nbias unit, 1 uA
xdet_diode det_p  det_p  vin vin sg13_hv_pmos w=8u   l=2u   ng=1 $ the amplifier's PMOS unit
xdet_out   detect det_p  vin vin sg13_hv_pmos w=9.6u l=2u   ng=1 $ 1.2 times the unit, the detector excess
xboost_diode detect detect    0 0 sg13_hv_nmos w=1u   l=0.5u ng=1 $ as in the amplifier
xboost       gate   detect    0 0 sg13_hv_nmos w=150u l=0.5u ng=15 $ ratio 150, as in the amplifier
xboost_cut   detect boost_cut 0 0 sg13_hv_nmos w=1u   l=0.6u ng=1 $ as in the amplifier
xcut_sink    boost_cut nbias  0 0 sg13_hv_nmos w=0.4u l=4u   ng=1 $ 0.2 uA hold, as in the amplifier

* ------------------------------------------------------------------------------
* Core and short
* ------------------------------------------------------------------------------

xdut vin 0 gate vout nbias boost_cut amp_on pass_on core

vshort short_src 0 0.6
rshort vout short_src 1

.control
set wr_singlescale
save i(vshort) v(gate) v(boost_cut)
tran 5n 20u 0 20n
meas tran ishort avg i(vshort) from=15u to=20u
meas tran ishort_early avg i(vshort) from=10u to=15u
let ilimit_ma = ishort * 1000
let drift_ma = (ishort - ishort_early) * 1000
print ilimit_ma drift_ma
.endc
.end
