# =====================================================================================================
# config.mk: ORFS design configuration of the controller
# =====================================================================================================
FLOW_DIR     := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
RADTANK_ROOT := $(abspath $(FLOW_DIR)/..)
RUN_DIR       = $(WORK_HOME)/run

export DESIGN_NAME     = radtank_ctrl
export DESIGN_NICKNAME = radtank_ctrl
export PLATFORM        = ihp-sg13g2

# SystemVerilog through Yosys's built-in read_slang; seed_table.svh is included from rtl/.
export SYNTH_HDL_FRONTEND   = slang
export VERILOG_FILES        = $(sort $(wildcard $(RADTANK_ROOT)/rtl/*.sv))
export VERILOG_INCLUDE_DIRS = $(RADTANK_ROOT)/rtl
export SDC_FILE             = $(FLOW_DIR)/constraint.sdc
# SDC_FILE is unset by the time of the clock tree; the post-CTS hook reads the SDC under this name.
export RADTANK_SDC = $(FLOW_DIR)/constraint.sdc

# Two corners in every repair: slow (1.08 V, 125 C) and fast (1.32 V, -40 C).
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.1

# Synthesis: the buffers that ABC adds for fanout (about 1,200) are taken out at the floorplan; the
# placer's repair puts back those that the Liberty's fanout, slew and capacitance limits call for.
export REMOVE_ABC_BUFFERS = 1

# Floorplan: about 7,000 cells (774 flip-flops) at 40% of the core; the core margin holds the stock
# power rings. Two empty sites each side of every cell: the detailed router then reaches each pin
# without its neighbours' shapes, and the pin access that it and the global router run fell from
# about 1.5 CPU-minutes each to 0.2.
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 2

# The flow's own per-stage metrics reports are not read (the bench reads its own reports).
export SKIP_REPORT_METRICS = 1

# Clock tree: Liberty's fanout limit of 8 binds the tree too (leaves of 8 at most, buffers along
# the root). Timing is repaired after the tree by the hook, with the SDC read again on the built tree.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(RUN_DIR)/post_cts.tcl

# Routing: tracks on the cells' grid (0.48 in x, 0.42 in y on Metal1 to Metal5) and the global
# router's layer adjustments (run.sh: 0.9 on Metal2, 0.7 on Metal3, 0.3 above).
export MAKE_TRACKS   = $(RUN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(RUN_DIR)/fastroute.tcl

# Fill without decap cells.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
