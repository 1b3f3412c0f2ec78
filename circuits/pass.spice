* ==============================================================================
* pass.spice    PMOS pass array with 1:1000 sense unit
* ==============================================================================

.subckt pass vin gate vout sense pass_on

* pass array and sense unit
xarray vout gate vin vin sg13_hv_pmos w=2000u l=0.5u ng=1000 $ 1000 units of 2 um: saturated at 1.6 V, 10 mA, ss, -20 C; L 0.5 um for 3.3 V on the gate
xsense sense gate vin vin sg13_hv_pmos w=2u l=0.5u ng=1    $ one unit of the array, so the sense current is I(vout)/1000

* gate pull-up
xpullup gate pass_on vin vin sg13_hv_pmos w=20u l=0.5u ng=4 $ tracks a 1 us VIN ramp, so the pass stays off while the shifters power up

.ends pass
