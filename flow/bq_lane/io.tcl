# ------------------------------------------------------------------
# io.tcl : lane pins, slicer side west and word side east
# ------------------------------------------------------------------

set slicer_side {}
set word_side {}
foreach port [get_ports *] {
    set name [get_name $port]
    if {$name eq "lane_clk" || [regexp {^(rx_q|trim|tap|data_word)(\[|$)} $name]} {
        lappend slicer_side $name
    } else {
        lappend word_side $name
    }
}

set_io_pin_constraint -pin_names $slicer_side -region left:*
set_io_pin_constraint -pin_names $word_side -region right:*
