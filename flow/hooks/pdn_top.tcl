# ------------------------------------------------------------------
# pdn_top.tcl : platform grid, and the lanes' pins reached from above
# ------------------------------------------------------------------

source $::env(PLATFORM_DIR)/pdn.tcl

# The stock grid stops at the lanes. Each lane's grid ends in TopMetal1 pins and leaves
# TopMetal2 free, so the top's TopMetal2 stripes run across it and drop onto those pins.
define_pdn_grid -macro -cells bq_lane -name lanes -voltage_domains {CORE} \
    -halo "$::env(BQ_LANE_HALO) $::env(BQ_LANE_HALO)"
add_pdn_connect -grid lanes -layers {TopMetal1 TopMetal2}
