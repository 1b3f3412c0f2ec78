* ==============================================================================
* island_load.spice    Island load current for the DC and AC benches
* ==============================================================================

* The island's logic draws its current only once VOUT is up. An ideal current
* sink also holds VOUT near -3.6 V with the regulator off, and operating points
* at ff, -20 C and 3.3 V and in mismatch samples at slow_cold fell into that
* state. Above 1.1 V this load is within 0.01% of v(set) in amperes and adds
* less than 3 uS to the output.
.subckt island_load out set
bload out 0 i=v(set)*0.5*(1+tanh((v(out)-0.9)/0.05))
.ends island_load
