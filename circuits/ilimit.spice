* ==============================================================================
* ilimit.spice    Scaled-sense current limit with pass gate clamp
* ==============================================================================

.subckt ilimit vin gnd sense gate nbias boost_cut amp_on amp_off

* sense diode and 10:1 scaling mirror
xsensediode sense     sense   gnd gnd sg13_hv_nmos w=20u  l=4u   ng=10 $ ten 2/4 um units, long L holds 10:1 across the Vds gap to compare
xscale      compare   sense   gnd gnd sg13_hv_nmos w=2u   l=4u   ng=1  $ one unit, I(load)/10000 into compare

* 2.5 uA threshold source
xcopy       mirror    nbias   gnd gnd sg13_hv_nmos w=2u   l=4u   ng=1  $ one nbias unit (1 uA), the only gate on nbias
xmirror     mirror    mirror  vin vin sg13_hv_pmos w=2u   l=4u   ng=2  $ two 1/4 um units, long L for matching
xthreshold  compare   mirror  vin vin sg13_hv_pmos w=5u   l=4u   ng=5  $ five units, 2.5 uA, which sets most of the limit

* excess diode, clamp and boost cut-off leg
xexcess     compare   compare vin vin sg13_hv_pmos w=0.5u l=0.5u ng=1  $ small unit keeps the compare pole near 15 MHz at 0.2 uA
xclamp      gate      compare vin vin sg13_hv_pmos w=10u  l=0.5u ng=20 $ 20 units give 4 uA of clamp at 0.2 uA of excess, L 0.5 um for 3.3 V
xcut        boost_cut compare vin vin sg13_hv_pmos w=2u   l=0.5u ng=4  $ 4 units, so 0.05 uA of excess beats the 0.2 uA hold in the ea

* clamp hold-off
* The pull-up is a PMOS, so it takes amp_on. amp_off is not used.
xhold       compare   amp_on  vin vin sg13_hv_pmos w=0.5u l=0.5u ng=1  $ minimum switch, little drain area on compare

.ends ilimit
