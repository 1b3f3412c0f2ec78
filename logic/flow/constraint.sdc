# ==============================================================================
# constraint.sdc    Timing constraints of licora_seq
# ==============================================================================

current_design licora_seq

set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]

# 5% derate on every path
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# pg and the outputs
set_input_delay  [expr {0.2 * $clk_period}] -clock clk [get_ports pg]
set_output_delay [expr {0.2 * $clk_period}] -clock clk [get_ports {en_bias en_amp en_pass ss_run ready timeout}]
set_load 0.02 [all_outputs]

# en is asynchronous to clk. Only the two-flop synchroniser samples it, and
# the clock gate's latch opens on it, so any phase is correct and a timed
# path would only bring false hold misses at the gate.
set_false_path -from [get_ports en]

# rst_n is an asynchronous clear. It is released while en is low, when the
# clock gate holds every flop's clock low, so recovery and removal need no
# timing.
set_false_path -from [get_ports rst_n]
