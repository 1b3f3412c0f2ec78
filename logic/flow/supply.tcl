# ==============================================================================
# supply.tcl    Connect the kept clock gate to VDD and VSS
# ==============================================================================

# global_connect skips a dont_touch instance, which left the clock gate
# without supply pins in the routed netlist. Lift the flag for the connection.
set clock_gate [[ord::get_db_block] findInst clock_gate]
$clock_gate setDoNotTouch 0
global_connect
$clock_gate setDoNotTouch 1

foreach pin {VDD VSS} {
  set net [[$clock_gate findITerm $pin] getNet]
  if { $net == "NULL" || [$net getName] != $pin } {
    error "licora_seq: clock_gate/$pin is not on $pin"
  }
}
