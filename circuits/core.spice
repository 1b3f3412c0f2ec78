* ==============================================================================
* core.spice    Pass array, sense unit and current limit
* ==============================================================================

* amp_off has no connection inside the core, so the cell has no such port.
.subckt core vin gnd gate vout nbias boost_cut amp_on pass_on

* ------------------------------------------------------------------------------
* Pass array
* ------------------------------------------------------------------------------

* pass units and sense unit
xarray      vout      gate    vin vin sg13_hv_pmos w=2000u l=0.5u ng=1000 $ 1000 units of 2 um: saturated at 1.6 V, 10 mA, ss, -20 C; L 0.5 um for 3.3 V on the gate
xsense      sense     gate    vin vin sg13_hv_pmos w=2u    l=0.5u ng=1    $ one unit of the array, so the sense current is I(vout)/1000

* The sense drain diffusion is shared with an off unit, which gives the sense
* unit a poly neighbour at the array pitch on both sides.
xsense_dummy sense    vin     vin vin sg13_hv_pmos w=2u    l=0.5u ng=1    $ same unit as the array, gate at VIN

* gate pull-up
xpullup     gate      pass_on vin vin sg13_hv_pmos w=20u   l=0.5u ng=4    $ tracks a 1 us VIN ramp, so the pass stays off while the shifters power up

* ------------------------------------------------------------------------------
* Current limit
* ------------------------------------------------------------------------------

* sense diode and 10:1 scaling mirror
xsensediode sense     sense   gnd gnd sg13_hv_nmos w=20u   l=4u   ng=10   $ ten 2/4 um units, long L holds 10:1 across the Vds gap to compare
xscale      compare   sense   gnd gnd sg13_hv_nmos w=2u    l=4u   ng=1    $ one unit, I(load)/10000 into compare

* 2.5 uA threshold source
xcopy       mirror    nbias   gnd gnd sg13_hv_nmos w=2u    l=4u   ng=1    $ one nbias unit (1 uA), the only gate on nbias
xmirror     mirror    mirror  vin vin sg13_hv_pmos w=2u    l=4u   ng=2    $ two 1/4 um units, long L for matching
xthreshold  compare   mirror  vin vin sg13_hv_pmos w=5u    l=4u   ng=5    $ five units, 2.5 uA, which sets most of the limit

* excess diode, clamp and boost cut-off leg
xexcess     compare   compare vin vin sg13_hv_pmos w=0.5u  l=0.5u ng=1    $ small unit keeps the compare pole near 15 MHz at 0.2 uA
xclamp      gate      compare vin vin sg13_hv_pmos w=10u   l=0.5u ng=20   $ 20 units give 4 uA of clamp at 0.2 uA of excess, L 0.5 um for 3.3 V
xcut        boost_cut compare vin vin sg13_hv_pmos w=2u    l=0.5u ng=4    $ 4 units, so 0.05 uA of excess beats the 0.2 uA hold in the ea

* clamp hold-off
* The pull-up is a PMOS, so it takes amp_on.
xhold       compare   amp_on  vin vin sg13_hv_pmos w=0.5u  l=0.5u ng=1    $ minimum switch, little drain area on compare

.ends core
