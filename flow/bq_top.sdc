# ------------------------------------------------------------------
# bq_top.sdc : timing constraints of the Bunquat top
# ------------------------------------------------------------------

# ==================================================================
# Clocks
# ==================================================================

set word_period    10.0
set serial_period  5.0
set strobe_period  1.25

create_clock -name wclk   -period $word_period   [get_ports wclk]
create_clock -name clk200 -period $serial_period [get_ports clk200]
create_clock -name sclk   -period $strobe_period [get_ports sclk]

# Each lane clock is its own strobe tap, with no known phase to sclk or to each other.
set lanes [llength [get_ports lane_clk*]]
for {set lane 0} {$lane < $lanes} {incr lane} {
    create_clock -name lane_clk_$lane -period $strobe_period [get_ports "lane_clk\[$lane\]"]
}

# The strobe lane's divided clock, on the buffer behind its divider's register
create_generated_clock -name entry_clock -source [get_ports sclk] -divide_by 8 \
    [get_pins strobe.entry_driver/X]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

set_clock_uncertainty -setup 0.05 [all_clocks]
set_clock_uncertainty -hold  0.02 [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.006 [all_outputs]

# ==================================================================
# Word and serial ports
# ==================================================================

source /opt/signoff/sdc.tcl

set word_inputs [get_ports {tx_word* tx_valid train_req idle_req wake_req reg_we reg_addr* reg_wdata*}]
set word_outputs [get_ports {tx_ready reg_rdata* tx_en tx_bal rx_zero rx_zcode* rx_tap* rx_trim*
                             strobe_coarse* strobe_fine* clk_en rx_word* rx_valid mode_half trained
                             busy error_flag error_lane* error_slicer* error_phase* cycles* phase*}]
set serial_outputs [get_ports {tx_msb* tx_lsb*}]

proc constrain_ports {clock period inputs outputs {port_fraction 0.2} {hold_fraction 0.05}} {
    set outside [at_mean_arrival $clock]
    if {[llength $inputs]} {
        set_input_delay {*}$outside -max [expr {$port_fraction * $period}] $inputs
        set_input_delay {*}$outside -min [expr {$hold_fraction * $period}] $inputs
    }
    if {[llength $outputs]} {
        set_output_delay {*}$outside -max [expr {$port_fraction * $period}] $outputs
        set_output_delay {*}$outside -min 0.0 $outputs
    }
}

constrain_ports wclk   $word_period   $word_inputs   $word_outputs
constrain_ports clk200 $serial_period {}             $serial_outputs

# ==================================================================
# Slicer outputs into the lanes
# ==================================================================

# Each q counts from its own lane clock's edge, bank O from the falling one, and goes
# straight to its lane's pin.
# Latest q settled at 2 mV at slow (897 ps), earliest below the 336 ps at 20 mV at fast by the
# measured slope: slicer timing bench, clean-clone run of commit 5061a84, schematic.
set slicer_latest   0.90
set slicer_earliest 0.25

for {set lane 0} {$lane < $lanes} {incr lane} {
    set bank_e {}
    set bank_o {}
    for {set bit 0} {$bit < 3} {incr bit} {
        lappend bank_e [get_ports "rx_q\[[expr {6 * $lane + $bit}]\]"]
        lappend bank_o [get_ports "rx_q\[[expr {6 * $lane + 3 + $bit}]\]"]
    }
    set_input_delay -clock lane_clk_$lane -max $slicer_latest   $bank_e
    set_input_delay -clock lane_clk_$lane -min $slicer_earliest $bank_e
    set_input_delay -clock lane_clk_$lane -clock_fall -max $slicer_latest   $bank_o
    set_input_delay -clock lane_clk_$lane -clock_fall -min $slicer_earliest $bank_o
}

# ==================================================================
# Reset
# ==================================================================

set reset_stages [get_cells {wclk_reset.stages* clk200_reset.stages* sclk_reset.stages*}]
set_input_delay 0.0 -clock wclk [get_ports rst_n]
set_max_delay [expr {0.25 * $word_period}] -ignore_clock_latency -from [get_ports rst_n] -to $reset_stages
set_false_path -hold -from [get_ports rst_n] -to $reset_stages

# Each lane synchronises rst_n to its own clock. The relays are low through the reset.
set lane_pins [get_pins -of_objects [get_cells -filter "ref_name == bq_lane" *] -filter "direction == input"]
set lane_resets {}
set lane_held {}
foreach pin $lane_pins {
    switch -glob -- [get_full_name $pin] {
        */rst_n      { lappend lane_resets $pin }
        */bank_slip  -
        */word_slip* -
        */half       -
        */wide       { lappend lane_held $pin }
    }
}
set relays [get_cells lanes*.run_relay*]
set_max_delay [expr {0.25 * $word_period}] -ignore_clock_latency -from [get_ports rst_n] -to $lane_resets
set_false_path -hold -from [get_ports rst_n] -to $lane_resets
set_false_path -from [get_ports rst_n] -to $relays

set strobe_reset [get_cells sclk_reset.stages*]
set_max_delay $word_period -ignore_clock_latency -from $strobe_reset -to [all_registers -clock sclk -async_pins]
set_max_delay $word_period -ignore_clock_latency -from $strobe_reset -to [get_clocks entry_clock]
set_false_path -hold -from $strobe_reset -to [get_clocks entry_clock]

# ==================================================================
# Strobe lane
# ==================================================================

set loaded [get_cells {strobe.hold_tag* strobe.loaded* strobe.divider[3]*}]
set_multicycle_path -setup -start 4 -from $loaded -to [get_clocks entry_clock]
set_multicycle_path -hold  -start 7 -from $loaded -to [get_clocks entry_clock]

set_max_delay $strobe_period -ignore_clock_latency \
    -from [get_clocks entry_clock] -to [get_cells strobe.tags.write_pointer_sync.first*]
set_false_path -hold -from [get_clocks entry_clock] -to [get_cells strobe.tags.write_pointer_sync.first*]
set_max_delay $strobe_period -ignore_clock_latency \
    -from [get_clocks wclk] -to [get_cells strobe.strobe_sync.first*]
set_false_path -hold -from [get_clocks wclk] -to [get_cells strobe.strobe_sync.first*]

set tag_memory [get_cells strobe.tags.memory*]
set_max_delay $word_period -ignore_clock_latency -from $tag_memory -to [get_clocks wclk]
set_false_path -hold -from $tag_memory -to [get_clocks wclk]

# The release leaves the strobe lane on sclk and is taken by each lane's relay on that lane's
# clock, whose phase to sclk is not known here. One strobe period bounds the wire.
set_max_delay $strobe_period -ignore_clock_latency -from [get_clocks sclk] -to $relays
set_false_path -hold -from [get_clocks sclk] -to $relays

# Slips and the half-speed modes change only while the dividers are held.
foreach strobe_clock {sclk entry_clock} {
    set_max_delay $word_period -ignore_clock_latency -from [get_clocks wclk] -to [get_clocks $strobe_clock]
    set_false_path -hold -from [get_clocks wclk] -to [get_clocks $strobe_clock]
}
set_max_delay $word_period -ignore_clock_latency -from [get_clocks wclk] -to $lane_held
set_false_path -hold -from [get_clocks wclk] -to $lane_held

# ==================================================================
# Word into the transmit planes
# ==================================================================

set word_register [get_cells transmit*.planes.held*]
set_multicycle_path -setup -end 2 -from [get_clocks wclk] -to $word_register
set_multicycle_path -hold  -end 1 -from [get_clocks wclk] -to $word_register
