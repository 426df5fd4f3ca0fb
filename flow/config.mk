# =============================================================================
# config.mk  Sequencer settings for the stock OpenROAD flow
# =============================================================================

FORBIT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME     = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(FORBIT_ROOT)/rtl/sequencer.sv
export SDC_FILE      = $(FORBIT_ROOT)/flow/constraint.sdc

# SDC_FILE is unset by the time POST_CTS_TCL runs, so the hook reads this copy
export SEQUENCER_SDC = $(SDC_FILE)

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------
LIBERTY_DIR           = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib

# -----------------------------------------------------------------------------
# Floorplan and placement
# -----------------------------------------------------------------------------
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(FORBIT_ROOT)/flow/make_tracks.tcl

# The ports meet the macro's own control drivers, registers and decoder, with
# no pad or long wire between, so no buffers are put on them. Each one would
# add a switching stage to every macro transient.
export DONT_BUFFER_PORTS = 1
export FASTROUTE_TCL    = $(FORBIT_ROOT)/flow/fastroute.tcl

# delay cells, clock gate and register-clock buffer stay as instantiated
export PRE_FLOORPLAN_TCL = $(FORBIT_ROOT)/flow/pre_floorplan.tcl

# -----------------------------------------------------------------------------
# Clock tree and repair
# -----------------------------------------------------------------------------
# Liberty's fanout limit of 8 binds the tree, so leaves are clustered by 8.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100

# The tree builder takes the delay chain and the clock gate for macros and
# pads the registers' clocks with 36 delay buffers to balance them, which
# moves wl_en and pre_n. -no_insertion_delay builds a plain tree instead.
# Left to find its own roots, it also builds trees on the delay chain's nets
# (gap[0], gap[2]) and on CLK and gclk, which added 0.45 ns to the access time
# at ss. A tree on CLK runs in standby and raised the standby current at ff,
# 1.32 V, 125 C from 8.7 to 12.4 uA. Only the 16 data registers behind
# u_register_clock, which the write gate stops on reads and in standby, get
# a tree.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
                  -sink_clustering_size $(CTS_CLUSTER_SIZE) \
                  -distance_between_buffers $(CTS_BUF_DISTANCE) \
                  -no_insertion_delay -clk_nets register_clock
export HOLD_SLACK_MARGIN      = 0.05
export SETUP_SLACK_MARGIN     = 0.02
export SKIP_CTS_REPAIR_TIMING = 1
export PRE_CTS_TCL            = $(FORBIT_ROOT)/flow/pre_cts.tcl
export POST_CTS_TCL           = $(FORBIT_ROOT)/flow/post_cts.tcl

# -----------------------------------------------------------------------------
# Fill
# -----------------------------------------------------------------------------
# decap cells left out, they break the rules once routed
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
