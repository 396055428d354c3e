# ------------------------------------------------------------------
# config.mk : OpenROAD flow configuration of the Bunquat logic
# ------------------------------------------------------------------

BQ_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
BQ_ROOT := $(abspath $(BQ_FLOW)/..)

# ==================================================================
# Design
# ==================================================================

export DESIGN_NAME        = bq_top
export PLATFORM           = ihp-sg13g2
export WORK_HOME         ?= $(BQ_ROOT)/build/flow

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(sort $(wildcard $(BQ_ROOT)/rtl/*.sv))
export VERILOG_TOP_PARAMS = LANES 16
export SDC_FILE           = $(BQ_FLOW)/bq_top.sdc
export BQ_SDC             = $(SDC_FILE)

# Each group's copy of the FIFO slot loads is the same register, so synthesis would merge them.
# The frontend names every instance's module apart.
BQ_GROUPS                 = $(shell seq 0 47)
BQ_RELAYS                 = $(shell seq 0 5)
export SYNTH_KEEP_MODULES = $(foreach group,$(BQ_GROUPS),bq_load_copy$$bq_top.deserialiser.fifo.group[$(group)].copy) \
                            $(foreach relay,$(BQ_RELAYS),bq_load_copy$$bq_top.deserialiser.fifo.relays[$(relay)].copy)

# The platform takes ABC's target from the first period in the SDC, which is a variable
# there. 5 ns is the serialiser clock. The strobe domain is a gate or two deep, and its
# speed comes from the resizer's buffering rather than from mapping.
export ABC_CLOCK_PERIOD_IN_PS = 5000

# ==================================================================
# Corners
# ==================================================================

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.05

# ==================================================================
# Floorplan and placement
# ==================================================================

# ABC puts a buf_1 in front of nearly every sink of a wide net. They are removed at the
# floorplan and the resizer buffers afresh. The core is sized before the removal.
export REMOVE_ABC_BUFFERS = 1
export CORE_UTILIZATION   = 70
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# The whole sign-off run must finish within CI's two hours, so the placer leaves out its
# routability passes.
export GPL_ROUTABILITY_DRIVEN = 0

# ==================================================================
# Clock tree
# ==================================================================

# Liberty's fanout limit of 8 binds the tree as well, at the leaves and along the root.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 200

# Port delays follow the built tree, so the SDC is read again before timing repair.
export SKIP_CTS_REPAIR_TIMING = 1

# ==================================================================
# Routing
# ==================================================================

# For the same reason, timing is not repaired again on global-route parasitics, and detailed
# routing stops after five iterations, so the run ends with the violations it still has.
export SKIP_INCREMENTAL_REPAIR      = 1
export DETAILED_ROUTE_END_ITERATION = 5

# ==================================================================
# Hooks
# ==================================================================

export MAKE_TRACKS        = $(BQ_FLOW)/hooks/make_tracks.tcl
export FASTROUTE_TCL      = $(BQ_FLOW)/hooks/fastroute.tcl
export POST_CTS_TCL       = $(BQ_FLOW)/hooks/post_cts.tcl
export POST_FINAL_REPORT_TCL = $(BQ_FLOW)/hooks/corner_slack.tcl
