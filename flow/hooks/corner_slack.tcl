# ------------------------------------------------------------------
# corner_slack.tcl : worst setup and hold slack of each corner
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
