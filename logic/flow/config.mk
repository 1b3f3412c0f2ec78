# ==============================================================================
# config.mk    Stock OpenROAD flow settings for licora_seq
# ==============================================================================

export DESIGN_NAME     = licora_seq
export DESIGN_NICKNAME = licora_seq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(LICORA_ROOT)/logic/licora_seq.sv
export SDC_FILE           = $(LICORA_ROOT)/logic/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# Keep the clock gate before any step can rebuffer or remove it
export PRE_FLOORPLAN_TCL = $(LICORA_ROOT)/logic/flow/keep.tcl
export POST_PDN_TCL      = $(LICORA_ROOT)/logic/flow/supply.tcl
export PRE_CTS_TCL       = $(LICORA_ROOT)/logic/flow/cts_start.tcl
export POST_CTS_TCL      = $(LICORA_ROOT)/logic/flow/cts_end.tcl

# Power-down leakage counts every cell, so the clock tree is built from the
# smallest buffer and the ports are left unbuffered. The outputs drive the
# regulator's own kit buffers.
export CTS_BUF_LIST      = sg13g2_buf_1
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100
export DONT_BUFFER_PORTS = 1

# Repair
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Fixed seed for the detailed router
export OR_SEED = 7
