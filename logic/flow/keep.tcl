# ==============================================================================
# keep.tcl    Keep the kit clock gate through the flow
# ==============================================================================

set clock_gate [[ord::get_db_block] findInst clock_gate]
if { $clock_gate == "NULL" } {
  error "licora_seq: the instance clock_gate is missing after synthesis"
}
if { [[$clock_gate getMaster] getName] != "sg13g2_lgcp_1" } {
  error "licora_seq: clock_gate is [[$clock_gate getMaster] getName], not sg13g2_lgcp_1"
}
set_dont_touch [get_cells clock_gate]
