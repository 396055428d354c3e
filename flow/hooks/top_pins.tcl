# ------------------------------------------------------------------
# top_pins.tcl : each lane's own ports beside it, the rest north and south
# ------------------------------------------------------------------

source $::env(BQ_FLOW)/hooks/lane_slots.tcl

set lanes 16
set beside {}
for {set lane 0} {$lane < $lanes} {incr lane} {
    lassign [lane_slot $lane] - y_low - y_high
    set names [list "lane_clk\[$lane\]"]
    for {set bit 0} {$bit < 6} {incr bit} {
        lappend names "rx_q\[[expr {6 * $lane + $bit}]\]"
    }
    for {set bit 0} {$bit < 30} {incr bit} {
        lappend names "rx_trim\[[expr {30 * $lane + $bit}]\]"
    }
    for {set bit 0} {$bit < 3} {incr bit} {
        lappend names "rx_tap\[[expr {3 * $lane + $bit}]\]"
    }
    for {set bit 0} {$bit < 32} {incr bit} {
        lappend names "rx_word\[[expr {32 * $lane + $bit}]\]"
    }
    set edge [expr {$lane < 8 ? "left" : "right"}]
    set_io_pin_constraint -pin_names $names -region $edge:$y_low-$y_high
    lappend beside {*}$names
}

# Transmit ports to the south, the rest to the north
set south {}
set north {}
foreach port [get_ports *] {
    set name [get_name $port]
    if {$name in $beside} continue
    if {[string match tx_* $name] || $name eq "clk200"} {
        lappend south $name
    } else {
        lappend north $name
    }
}
set_io_pin_constraint -pin_names $south -region bottom:*
set_io_pin_constraint -pin_names $north -region top:*
