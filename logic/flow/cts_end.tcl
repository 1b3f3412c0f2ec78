# ==============================================================================
# cts_end.tcl    Keep the busy flop again once the clock tree is built
# ==============================================================================

set busy_flop {}
foreach inst [[ord::get_db_block] getInsts] {
  if { [string match {busy_held$*} [$inst getName]] } {
    lappend busy_flop $inst
  }
}
if { [llength $busy_flop] != 1 } {
  error "licora_seq: [llength $busy_flop] busy flops after CTS, not one"
}
if { ![string match {sg13g2_df*} [[$busy_flop getMaster] getName]] } {
  error "licora_seq: [$busy_flop getName] is [[$busy_flop getMaster] getName] after CTS, not a flop"
}
$busy_flop setDoNotTouch 1
