# ==============================================================================
# check.tcl    Clock load, cell count and slack of the routed licora_seq
# ==============================================================================

set results $::env(RESULTS)
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2

# Routed design at both corners
read_db $results/6_final.odb
define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# clk must drive the clock gate alone
set block [ord::get_db_block]
set clk_net [[$block findBTerm clk] getNet]
set loads {}
foreach iterm [$clk_net getITerms] {
  lappend loads "[[$iterm getInst] getName]/[[$iterm getMTerm] getName]"
}
puts "clk_loads [llength $loads]"
foreach load $loads {
  puts "clk_load $load"
}
if { $loads != {clock_gate/CLK} } {
  error "clk drives [llength $loads] pins ($loads), not the clock gate's CLK alone"
}
set clock_gate [$block findInst clock_gate]
if { ![$clock_gate isDoNotTouch] } {
  error "clock_gate is not dont_touch in the routed design"
}
foreach pin {VDD VSS} {
  set net [[$clock_gate findITerm $pin] getNet]
  if { $net == "NULL" || [$net getName] != $pin } {
    error "clock_gate/$pin is not on $pin in the routed design"
  }
}

# Cells by master, physical-only cells apart
array set count {}
set area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  set name [$master getName]
  if { ![info exists count($name)] } {
    set count($name) 0
  }
  incr count($name)
  if { [regexp {^sg13g2_(fill|decap|antennanp)} $name] == 0 } {
    set area [expr {$area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]]}]
  }
}
foreach name [lsort [array names count]] {
  puts "cell $name $count($name)"
}
puts "cell_area_um2 [format %.2f $area]"

# Worst slack at each corner, derate in the SDC
foreach corner {slow fast} {
  puts "slack $corner setup [format %.4f [worst_slack -max -corner $corner]]"
  puts "slack $corner hold [format %.4f [worst_slack -min -corner $corner]]"
}

# Netlist for the transistor-level power-down bench, every cell and supply
write_verilog -include_pwr_gnd $::env(OUT)/licora_seq_routed.v
