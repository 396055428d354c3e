# ------------------------------------------------------------------
# place_lanes.tcl : sixteen hardened lanes in two edge columns
# ------------------------------------------------------------------

source $::env(BQ_FLOW)/hooks/lane_slots.tcl

set placed 0
foreach instance [[ord::get_db_block] getInsts] {
    if {![[$instance getMaster] isBlock]} continue
    lassign [lane_slot [lane_of $instance]] x y - - orientation
    place_macro -macro_name [$instance getName] -location [list $x $y] -orientation $orientation
    $instance setPlacementStatus LOCKED
    incr placed
}
if {$placed != 16} {
    error "place_lanes: $placed lanes placed, not 16"
}
