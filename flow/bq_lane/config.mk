# ------------------------------------------------------------------
# config.mk : flow configuration of the hardened receive lane
# ------------------------------------------------------------------

BQ_LANE_FLOW                   := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export BQ_FLOW                 := $(abspath $(BQ_LANE_FLOW)/..)
BQ_ROOT                        := $(abspath $(BQ_FLOW)/..)
BQ_RTL                         ?= $(BQ_ROOT)/rtl

# ==================================================================
# Design
# ==================================================================

export DESIGN_NAME             = bq_lane
export DESIGN_NICKNAME         = bq_top_bq_lane
export PLATFORM                = ihp-sg13g2

export SYNTH_HDL_FRONTEND      = slang
export VERILOG_FILES           = $(sort $(wildcard $(BQ_RTL)/*.sv))
export SDC_FILE                = $(BQ_LANE_FLOW)/bq_lane.sdc
export BQ_SDC                  = $(SDC_FILE)
export ABC_CLOCK_PERIOD_IN_PS  = 5000

# ==================================================================
# Corners
# ==================================================================

export CORNERS                 = slow fast
export SLOW_LIB_FILES          = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES          = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES           = $(PLATFORM_DIR)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
# Setup repair works on the worst 5 % of the violating endpoints, as in the top.
export TNS_END_PERCENT         = 5
export HOLD_SLACK_MARGIN       = 0.05

# ==================================================================
# Floorplan and placement
# ==================================================================

# The lane's synthesis leaves few of ABC's buffers, and its clock trees add a tenth to the
# placed area, so 45 here ends near 50 %. The lane is twice as wide as it is tall, because
# the top stacks eight of them in each of its two columns.
export CORE_UTILIZATION        = 45
export CORE_ASPECT_RATIO       = 0.5
export CORE_MARGIN             = 4
export FILL_CELLS              = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# The slicer side (rx_q, lane_clk, the trim and tap codes and the received word) faces west
# and the word side east, whose 120 or so pins share Metal3 and Metal5.
export IO_CONSTRAINTS          = $(BQ_LANE_FLOW)/io.tcl
export IO_PLACER_H             = Metal3 Metal5

# No ring and no TopMetal2, so the top's TopMetal2 stripes cross the lane and reach its
# TopMetal1 pins.
export PDN_TCL                 = $(BQ_LANE_FLOW)/pdn.tcl
export MAX_ROUTING_LAYER       = Metal5

# ==================================================================
# Clock tree
# ==================================================================

# Liberty's fanout limit of 8 binds the tree. Within a lane a distance of 200 leaves the root
# driving 32 branches, so the root is buffered every 60 um.
export CTS_CLUSTER_SIZE        = 8
export CTS_BUF_DISTANCE        = 60
export SKIP_CTS_REPAIR_TIMING  = 1

# ==================================================================
# Hooks
# ==================================================================

export PRE_FLOORPLAN_TCL       = $(BQ_FLOW)/hooks/keep_clock_driver.tcl
export MAKE_TRACKS             = $(BQ_FLOW)/hooks/make_tracks.tcl
export FASTROUTE_TCL           = $(BQ_FLOW)/hooks/fastroute.tcl
export BQ_LAYER_ADJUSTMENTS    = Metal2 0.8 Metal3 0.4 Metal4 0.2 Metal5 0.2
export POST_CTS_TCL            = $(BQ_FLOW)/hooks/post_cts.tcl
export POST_FINAL_REPORT_TCL   = $(BQ_FLOW)/hooks/corner_slack.tcl
export PRE_DETAIL_ROUTE_TCL    = $(BQ_FLOW)/hooks/reuse_pin_access.tcl
export BQ_STROBE_CLOCK         = lane_clk
