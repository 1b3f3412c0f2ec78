# ==============================================================================
# supply.tcl    Connect the kept cells to VDD and VSS
# ==============================================================================

# global_connect skips a dont_touch instance, which left the clock gate
# without supply pins in the routed netlist. Lift the flag for the connection.
set kept {}
foreach inst [[ord::get_db_block] getInsts] {
  if { [$inst isDoNotTouch] } {
    lappend kept $inst
    $inst setDoNotTouch 0
  }
}
if { [llength $kept] != 2 } {
  error "licora_seq: [llength $kept] cells are dont_touch, not the clock gate and the busy flop"
}
global_connect
foreach inst $kept {
  $inst setDoNotTouch 1
  foreach pin {VDD VSS} {
    set net [[$inst findITerm $pin] getNet]
    if { $net == "NULL" || [$net getName] != $pin } {
      error "licora_seq: [$inst getName]/$pin is not on $pin"
    }
  }
}
