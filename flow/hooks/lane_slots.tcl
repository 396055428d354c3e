# ------------------------------------------------------------------
# lane_slots.tcl : where each hardened lane stands in the top
# ------------------------------------------------------------------

# Lanes 0 to 7 stand in the west column and lanes 8 to 15 in the east one, bottom to top.
# The east column is mirrored, so every lane's slicer side faces its own die edge. Each
# lane starts on a row boundary, so its pins stay on the top's tracks.
proc lane_slot {lane} {
    set block [ord::get_db_block]
    set micron [[ord::get_db_tech] getDbUnitsPerMicron]
    set master [[ord::get_db] findMaster bq_lane]
    set width  [expr {double([$master getWidth]) / $micron}]
    set height [expr {double([$master getHeight]) / $micron}]
    set core [$block getCoreArea]
    set row_height 3.78
    set site_width 0.48

    set edge $::env(BQ_LANE_EDGE)
    set gap  $::env(BQ_LANE_GAP)
    set row  [expr {$lane % 8}]
    set y [expr {double([$core yMin]) / $micron + $edge + $row * ($height + $gap)}]
    set y [expr {$row_height * ceil($y / $row_height - 1e-6)}]
    if {$lane < 8} {
        set x [expr {double([$core xMin]) / $micron + $edge}]
        set x [expr {$site_width * ceil($x / $site_width - 1e-6)}]
        set orientation R0
    } else {
        set x [expr {double([$core xMax]) / $micron - $edge - $width}]
        set x [expr {$site_width * floor($x / $site_width + 1e-6)}]
        set orientation MY
    }
    return [list $x $y [expr {$x + $width}] [expr {$y + $height}] $orientation]
}

# The lane that an instance serves is the one whose slicer outputs reach it.
proc lane_of {instance} {
    set net [[$instance findITerm {rx_q[0]}] getNet]
    if {$net eq "NULL" || ![regexp {^rx_q\[(\d+)\]$} [$net getName] -> bit] || $bit % 6} {
        error "lane_of: [$instance getName] is not reached by a lane's rx_q\[0\]"
    }
    return [expr {$bit / 6}]
}
