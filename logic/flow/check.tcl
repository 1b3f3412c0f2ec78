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
if { $loads != {clock_gate/B} } {
  error "clk drives [llength $loads] pins ($loads), not the clock gate's B alone"
}

# The clock gate and the busy flop stay kept and supplied
set kept {}
foreach inst [$block getInsts] {
  if { [$inst isDoNotTouch] } {
    lappend kept [$inst getName]
    foreach pin {VDD VSS} {
      set net [[$inst findITerm $pin] getNet]
      if { $net == "NULL" || [$net getName] != $pin } {
        error "[$inst getName]/$pin is not on $pin in the routed design"
      }
    }
  }
}
puts "kept [llength $kept]"
if { [llength $kept] != 2 || [lsearch -exact $kept clock_gate] < 0 || [llength [lsearch -all -glob $kept {busy_held$*}]] != 1 } {
  error "the dont_touch cells are ($kept), not clock_gate and the busy flop"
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

# ------------------------------------------------------------------------------
# Gating checks on the clock gate's enable
# ------------------------------------------------------------------------------

# busy_held gates the clock that clocks it, and the timer breaks that loop at
# the gate ahead of the AND's enable pin, so it infers no gating check there.
# The check is timed on a copy of the design in memory, after the netlist is
# written, in which the busy flop's CLK is cut from the tree and driven by a
# clock of its own with the latency and slew that the tree gives it at each
# corner. Nothing else changes, so the AND sees the routed enable path.
set busy_flop {}
foreach inst [$block getInsts] {
  if { [string match {busy_held$*} [$inst getName]] } {
    lappend busy_flop $inst
  }
}
if { [llength $busy_flop] != 1 } {
  error "[llength $busy_flop] busy flops in the routed design, not one"
}
set busy_name [$busy_flop getName]
set busy_clock_pin [get_pins "$busy_name/CLK"]
set busy_data_pin [get_pins "$busy_name/D"]

# The edge that clocks the busy flop, and its latency from the capture clock
# of busy's own paths, which is early for setup and late for hold
set clk_period [get_property [get_clocks clk] period]
set busy_edge [[find_timing_paths -to $busy_data_pin -path_delay max -corner slow] target_clk_edge]
set busy_rise [expr {fmod([$busy_edge time] * 1e9, $clk_period)}]
puts "busy_edge [format %.4f $busy_rise] [$busy_edge transition]"
foreach corner {slow fast} {
  set early($corner) [expr {[[find_timing_paths -to $busy_data_pin -path_delay max -corner $corner] target_clk_delay] * 1e9}]
  set late($corner) [expr {[[find_timing_paths -to $busy_data_pin -path_delay min -corner $corner] target_clk_delay] * 1e9}]
}

# The timer gives the slew over both corners, the slow one's as the largest
set slew(slow) [get_property $busy_clock_pin slew_max_rise]
set slew(fast) [get_property $busy_clock_pin slew_min_rise]

$busy_flop setDoNotTouch 0
set busy_clock_net [odb::dbNet_create $block busy_clock]
[odb::dbBTerm_create $busy_clock_net busy_clock] setIoType INPUT
set clock_iterm [$busy_flop findITerm CLK]
$clock_iterm disconnect
$clock_iterm connect $busy_clock_net
create_clock -name busy_clock -period $clk_period -waveform [list $busy_rise [expr {$busy_rise + $clk_period / 2}]] [get_ports busy_clock]
set_propagated_clock [get_clocks busy_clock]

set gate_pin [get_pins clock_gate/A]
set start_pin "$busy_name/Q"
foreach corner {slow fast} {
  set_clock_latency -source -early $early($corner) [get_clocks busy_clock]
  set_clock_latency -source -late $late($corner) [get_clocks busy_clock]
  set_input_transition $slew($corner) [get_ports busy_clock]
  foreach {check delay} {setup max hold min} {
    set ends [find_timing_paths -to $gate_pin -path_delay $delay -corner $corner]
    if { [llength $ends] != 1 || ![$ends is_gated_clock] } {
      error "the timer infers no gating $check check on clock_gate/A at $corner"
    }
    set start [get_full_name [get_property $ends startpoint]]
    if { $start != $start_pin } {
      error "the gating $check check on clock_gate/A at $corner starts at $start, not $start_pin"
    }
    puts "gating $corner $check [format %.4f [expr {[$ends slack] * 1e9}]]"
  }
}
