* Licora model fit: power-good thresholds, hysteresis and delay

.include ../../circuits/window.spice

.param vdd=2.5 vlogic=1.2

vvin  vin_src 0 {vdd}
rvin  vin_src vin 0.5
vvlogic vlogic_src 0 {vlogic}
rvlogic vlogic_src vlogic 10
vvref vref_src 0 0.6
rvref vref_src vref 1k

* 1 uA into an nbias unit, as the amplifier's bias input
iibias 0 nbias 1u
ribias nbias 0 100meg
xdiode nbias nbias 0 0 sg13_hv_nmos w=2u l=4u ng=1 $ the amplifier's nbias unit

* enables high as in regulation, through the shifters' output resistance
ramp_on  vin amp_on  10k
ramp_off amp_off 0   10k

* Taps through the ladder's 100 kOhm. tap_lo steps across VREF for the
* delays, then ramps at 2 mV/us up and down; tap_hi then does the same with
* tap_lo held inside the window.
vlo lo_src 0 pwl(0 0.59 1u 0.59 1.01u 0.62 3u 0.62 3.01u 0.58 5u 0.58 5.01u 0.59 15u 0.61 25u 0.59 25.01u 0.61)
rlo lo_src tap_lo 100k
vhi hi_src 0 pwl(0 0.59 25.01u 0.59 35u 0.61 45u 0.59)
rhi hi_src tap_hi 100k
ctap_lo tap_lo 0 50f
ctap_hi tap_hi 0 50f

xwindow vin vlogic 0 vref tap_lo tap_hi nbias amp_on amp_off pg window
cpg pg 0 20f

.control
set wr_singlescale
set wr_vecnames
save v(vlogic) v(vref) v(tap_lo) v(tap_hi) v(pg)
tran 5n 45u 0 20n
wrdata window.dat v(vlogic) v(vref) v(tap_lo) v(tap_hi) v(pg)
.endc
.end
