# ==============================================================================
# cts_start.tcl    Lift the busy flop's dont_touch for clock tree synthesis
# ==============================================================================

# CTS clones each clock inverter next to its register loads, which reconnects
# the busy flop's CLK and stops on its dont_touch, so the flag is lifted until
# the tree is built (cts_end.tcl).
set busy_flop {}
foreach inst [[ord::get_db_block] getInsts] {
  if { [$inst isDoNotTouch] && [string match {busy_held$*} [$inst getName]] } {
    lappend busy_flop $inst
  }
}
if { [llength $busy_flop] != 1 } {
  error "licora_seq: [llength $busy_flop] kept busy flops before CTS, not one"
}
$busy_flop setDoNotTouch 0
