# ------------------------------------------------------------------
# keep_clock_driver.tcl : divided strobe clock's buffer kept whole
# ------------------------------------------------------------------

# The SDC declares entry_clock on this buffer's output. The resizer removes buffers at the
# floorplan and again before placement, which would take the clock's pin with them. A run
# whose logic has no divided strobe clock finds no such buffer.
set clock_drivers [get_cells -quiet *entry_driver]
if {[llength $clock_drivers]} {
    set_dont_touch $clock_drivers
}
