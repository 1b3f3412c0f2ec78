# ==============================================================================
# keep.tcl    Keep the clock gate and the busy flop through the flow
# ==============================================================================

set block [ord::get_db_block]

# AND clock gate
set clock_gate [$block findInst clock_gate]
if { $clock_gate == "NULL" } {
  error "licora_seq: the instance clock_gate is missing after synthesis"
}
if { [[$clock_gate getMaster] getName] != "sg13g2_and2_1" } {
  error "licora_seq: clock_gate is [[$clock_gate getMaster] getName], not sg13g2_and2_1"
}

# The one flop that takes busy on the falling edge of gclk
set busy_flops {}
foreach inst [$block getInsts] {
  if { [string match {busy_held$*} [$inst getName]] } {
    lappend busy_flops $inst
  }
}
if { [llength $busy_flops] != 1 } {
  error "licora_seq: [llength $busy_flops] instances hold busy_held after synthesis, not one flop"
}
set busy_flop [lindex $busy_flops 0]
if { ![string match {sg13g2_df*} [[$busy_flop getMaster] getName]] } {
  error "licora_seq: [$busy_flop getName] is [[$busy_flop getMaster] getName], not a flop"
}

set kept [get_cells [list clock_gate [$busy_flop getName]]]
if { [llength $kept] != 2 } {
  error "licora_seq: the timer finds [llength $kept] of the clock gate and the busy flop"
}
set_dont_touch $kept
