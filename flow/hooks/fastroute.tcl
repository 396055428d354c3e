# ------------------------------------------------------------------
# fastroute.tcl : global routing layers and capacity
# ------------------------------------------------------------------

# Every cell pin sits on a Metal2 track, and its access via takes that track across the
# row's pin band. Metal2 is therefore kept mostly for pin access, and the global router
# takes vertical runs to Metal4. With one adjustment of 0.3 on every layer it put 5.5 times
# Metal4's wire on Metal2, and detailed routing began with Metal2 shorts on the pins. A run
# whose cells stand sparser can name other adjustments in BQ_LAYER_ADJUSTMENTS.
set adjustments {Metal2 0.8 Metal3 0.4 Metal4 0.2 Metal5 0.2}
if {[info exists ::env(BQ_LAYER_ADJUSTMENTS)]} {
    set adjustments $::env(BQ_LAYER_ADJUSTMENTS)
}
foreach {layer adjustment} $adjustments {
    set_global_routing_layer_adjustment $layer $adjustment
}
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
