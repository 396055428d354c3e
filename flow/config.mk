# ------------------------------------------------------------------
# config.mk : OpenROAD flow configuration of the Bunquat logic
# ------------------------------------------------------------------

export BQ_FLOW                 := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
BQ_ROOT                        := $(abspath $(BQ_FLOW)/..)
BQ_RTL                         ?= $(BQ_ROOT)/rtl
BQ_TOP_SDC                     ?= $(BQ_FLOW)/bq_top.sdc

# ==================================================================
# Design
# ==================================================================

export DESIGN_NAME             = bq_top
export DESIGN_NICKNAME         = bq_top
export PLATFORM                = ihp-sg13g2
export WORK_HOME               ?= $(BQ_ROOT)/build/flow

export SYNTH_HDL_FRONTEND      = slang
# The lane's Liberty view stands for bq_lane. Its source is left out, because slang hands a
# blackboxed module's localparams to each instance as parameters that the view lacks.
export VERILOG_FILES           = $(filter-out %/bq_lane.sv,$(sort $(wildcard $(BQ_RTL)/*.sv)))
export VERILOG_TOP_PARAMS      = LANES 16
export SDC_FILE                = $(BQ_TOP_SDC)
export BQ_SDC                  = $(SDC_FILE)

# The platform takes ABC's target from the first period in the SDC, which is a variable
# there. 5 ns is the serialiser clock. The strobe domain is a gate or two deep, and its
# speed comes from the resizer's buffering rather than from mapping.
export ABC_CLOCK_PERIOD_IN_PS  = 5000

# One receive lane is hardened first (bq_lane/config.mk) and placed sixteen times.
export BLOCKS                  = bq_lane

# ==================================================================
# Corners
# ==================================================================

export CORNERS                 = slow fast
# The lane's own slow and fast views come in through ADDITIONAL_SLOW_LIBS and ADDITIONAL_FAST_LIBS.
export SLOW_LIB_FILES          = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib $(ADDITIONAL_SLOW_LIBS)
export FAST_LIB_FILES          = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib $(ADDITIONAL_FAST_LIBS)
# Setup repair works on the worst 5 % of the violating endpoints, as ORFS suggests for run
# time. The rows read the worst slack. On one thread the top's two setup repairs took 7.0
# CPU minutes over every endpoint and 2.5 over the worst 5 %.
export TNS_END_PERCENT         = 5
export HOLD_SLACK_MARGIN       = 0.05

# ==================================================================
# Floorplan
# ==================================================================

# Eight lanes stand in a column along each of the west and east edges, slicer side
# outwards, and the top's own logic fills the column between them.
BQ_LANE_LEF                    = $(WORK_HOME)/results/$(PLATFORM)/$(DESIGN_NAME)_bq_lane/base/bq_lane.lef
BQ_LANE_SIZE                   = $(shell awk '$$1 == "SIZE" {print $$2, $$4; exit}' $(BQ_LANE_LEF) 2>/dev/null)
export BQ_LANE_EDGE            = 20.16
export BQ_LANE_GAP             = 7.56
export BQ_LANE_HALO            = 5
export BQ_MIDDLE               = 450

export CORE_MARGIN             = 17.5
export DIE_AREA                = $(shell echo $(BQ_LANE_SIZE) | awk '{ \
    w = 2 * ($(CORE_MARGIN) + $(BQ_LANE_EDGE) + $$1) + $(BQ_MIDDLE); \
    h = 2 * ($(CORE_MARGIN) + $(BQ_LANE_EDGE)) + 8 * $$2 + 7 * $(BQ_LANE_GAP); \
    printf "0 0 %.2f %.2f", 0.48 * int(w / 0.48 + 1), 3.78 * int(h / 3.78 + 1) }')
export CORE_AREA               = $(shell echo $(DIE_AREA) | awk '{ \
    printf "%.2f %.2f %.2f %.2f", $(CORE_MARGIN), $(CORE_MARGIN), \
    $$3 - $(CORE_MARGIN), $$4 - $(CORE_MARGIN) }')

export MACRO_PLACEMENT_TCL     = $(BQ_FLOW)/hooks/place_lanes.tcl
export MACRO_PLACE_HALO        = $(BQ_LANE_HALO) $(BQ_LANE_HALO)
export TAPCELL_TCL             = $(BQ_FLOW)/hooks/cut_rows.tcl
export PDN_TCL                 = $(BQ_FLOW)/hooks/pdn_top.tcl
export IO_CONSTRAINTS          = $(BQ_FLOW)/hooks/top_pins.tcl
export IO_PLACER_V             = Metal2 Metal4

# The top's cells stand sparse between the columns, where the word-side nets of sixteen lanes
# run north and south, so Metal2 keeps more of its capacity than in a lane.
export BQ_LAYER_ADJUSTMENTS    = Metal2 0.5 Metal3 0.3 Metal4 0.2 Metal5 0.2

# ABC puts a buf_1 in front of nearly every sink of a wide net. They are removed at the
# floorplan and the resizer buffers afresh.
export REMOVE_ABC_BUFFERS      = 1

# At the platform's density of 0.65 the cells gather at the lanes' pins, and routability
# placement diverged (GPL-0305) after doubling their area. They are spread over the middle.
export PLACE_DENSITY           = 0.35
export FILL_CELLS              = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# ==================================================================
# Clock tree
# ==================================================================

# Liberty's fanout limit of 8 binds the tree as well, at the leaves and along the root.
# The lane clocks get no tree (hooks/clock_roots.tcl).
export CTS_CLUSTER_SIZE        = 8
export CTS_BUF_DISTANCE        = 200

# Port delays follow the built tree, so the SDC is read again before timing repair.
export SKIP_CTS_REPAIR_TIMING  = 1

# ==================================================================
# Hooks
# ==================================================================

export PRE_FLOORPLAN_TCL       = $(BQ_FLOW)/hooks/keep_clock_driver.tcl
export MAKE_TRACKS             = $(BQ_FLOW)/hooks/make_tracks.tcl
export FASTROUTE_TCL           = $(BQ_FLOW)/hooks/fastroute.tcl
export PRE_CTS_TCL             = $(BQ_FLOW)/hooks/clock_roots.tcl
export POST_CTS_TCL            = $(BQ_FLOW)/hooks/post_cts.tcl
export PRE_GLOBAL_ROUTE_TCL    = $(BQ_FLOW)/hooks/lane_antennas.tcl
export POST_GLOBAL_ROUTE_TCL   = $(BQ_FLOW)/hooks/antenna_margin.tcl
export POST_FINAL_REPORT_TCL   = $(BQ_FLOW)/hooks/corner_slack.tcl
export PRE_DETAIL_ROUTE_TCL    = $(BQ_FLOW)/hooks/reuse_pin_access.tcl
export BQ_STROBE_CLOCK         = sclk
