# ------------------------------------------------------------------
# pdn.tcl : lane power grid up to TopMetal1
# ------------------------------------------------------------------

# ==================================================================
# Global connections
# ==================================================================

add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# ==================================================================
# Grid
# ==================================================================

# The platform's grid without its ring and its TopMetal2, which stay free for the top.
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -pitch {7.56} -offset {0} -followpins
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {2.200} -pitch {75.6} -offset {13.600}
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
