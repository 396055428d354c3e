# ------------------------------------------------------------------
# antenna_margin.tcl : antenna repair on the global route with margin
# ------------------------------------------------------------------

# The detailed route of the top's long nets differs from the global one, and each antenna
# violation found after it costs a whole second run of the router. The global route is
# therefore repaired once more against ratios 30 % tighter than the rule.
repair_antennas -ratio_margin 30 -iterations 3
check_placement -verbose
