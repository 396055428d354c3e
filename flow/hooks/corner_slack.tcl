# ------------------------------------------------------------------
# corner_slack.tcl : corner slack, unconstrained endpoints, strobe sinks
# ------------------------------------------------------------------

# The flow's metrics keep only the worst over its corners, so each corner is written here,
# on the final report's extracted parasitics.
set report [open $::env(REPORTS_DIR)/corner_slack.txt w]
foreach scene {slow fast} {
    set setup [sta::worst_slack -max -scene $scene]
    set hold  [sta::worst_slack -min -scene $scene]
    puts $report [format "%s setup %.4f hold %.4f" $scene $setup $hold]
}
close $report

# Unconstrained endpoints and strobe sinks
# check_timing returns one list per kind of finding, its message followed by the objects.
set unconstrained 0
foreach finding [sta::check_timing_cmd 0 0 0 0 1 0 0] {
    incr unconstrained [expr {[llength $finding] - 1}]
}
set report [open $::env(REPORTS_DIR)/timing_counts.txt w]
puts $report "unconstrained_endpoints $unconstrained"
set strobe $::env(BQ_STROBE_CLOCK)
puts $report [format "strobe_sinks %s rise %d fall %d" $strobe \
    [llength [all_registers -rise_clock $strobe]] [llength [all_registers -fall_clock $strobe]]]
close $report
