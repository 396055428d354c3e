# ------------------------------------------------------------------
# clock_roots.tcl : tree roots for every clock but the lane clocks
# ------------------------------------------------------------------

# Each lane clock runs from its pin straight to its lane and its relay, and the lane's own
# tree starts at the lane's pin. The tree builder is given every other clock's root by name,
# because it buffers any clock that it finds by itself.
set block [ord::get_db_block]
set roots {}
foreach clock [all_clocks] {
    foreach source [get_property $clock sources] {
        set name [get_full_name $source]
        if {[string match lane_clk* $name]} continue
        if {[regexp {^(.*)/([^/]+)$} $name -> instance pin]} {
            set net [[[$block findInst $instance] findITerm $pin] getNet]
        } else {
            set net [[$block findBTerm $name] getNet]
        }
        if {[$net getName] ni $roots} {
            lappend roots [$net getName]
        }
    }
}
puts "clock_roots: $roots"

set ::env(CTS_ARGS) [list -sink_clustering_enable -repair_clock_nets \
    -distance_between_buffers $::env(CTS_BUF_DISTANCE) -sink_clustering_size $::env(CTS_CLUSTER_SIZE) \
    -clk_nets $roots]
