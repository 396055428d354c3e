# ------------------------------------------------------------------
# bq_lane.sdc : timing constraints of one hardened receive lane
# ------------------------------------------------------------------

# ==================================================================
# Clocks
# ==================================================================

set word_period    10.0
set strobe_period  1.25

create_clock -name wclk     -period $word_period   [get_ports wclk]
create_clock -name lane_clk -period $strobe_period [get_ports lane_clk]

# The divided strobe clock is declared on the buffer behind the divider's register, because
# the tree builder crashes on a generated clock at a register's own output.
create_generated_clock -name entry_clock -source [get_ports lane_clk] -divide_by 8 \
    [get_pins deserialiser.entry_driver/X]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

set_clock_uncertainty -setup 0.05 [all_clocks]
set_clock_uncertainty -hold  0.02 [all_clocks]

# ==================================================================
# Derates
# ==================================================================

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ==================================================================
# Drivers and loads
# ==================================================================

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.006 [all_outputs]

# ==================================================================
# Word clock ports
# ==================================================================

source /opt/signoff/sdc.tcl

# The top's own registers and wires drive and take these ports, so 30 % of the word period
# is left outside on each side. Registered paths keep 70 %, and the lane's few combinational
# paths from an input to an output keep 40 %.
set word_inputs {}
foreach port [all_inputs] {
    set name [get_name $port]
    if {$name ni {lane_clk wclk run rst_n} && ![string match rx_q* $name]} {
        lappend word_inputs $port
    }
}
set word_outputs [all_outputs]

proc constrain_ports {clock period inputs outputs {port_fraction 0.3} {hold_fraction 0.05}} {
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

constrain_ports wclk $word_period $word_inputs $word_outputs

# ==================================================================
# Slicer outputs and the run request
# ==================================================================

# Each q counts from the lane clock's edge that sampled it, bank O from the falling one.
# Latest q settled at 2 mV at slow (897 ps), earliest below the 336 ps at 20 mV at fast by the
# measured slope: slicer timing bench, clean-clone run of commit 5061a84, schematic.
set slicer_latest   0.90
set slicer_earliest 0.25

set bank_e [get_ports {rx_q[0] rx_q[1] rx_q[2]}]
set bank_o [get_ports {rx_q[3] rx_q[4] rx_q[5]}]

set_input_delay -clock lane_clk -max $slicer_latest   $bank_e
set_input_delay -clock lane_clk -min $slicer_earliest $bank_e
set_input_delay -clock lane_clk -clock_fall -max $slicer_latest   $bank_o
set_input_delay -clock lane_clk -clock_fall -min $slicer_earliest $bank_o

# run comes from a relay register beside the lane, on the same lane clock.
set_input_delay -clock lane_clk -max [expr {0.2 * $strobe_period}] [get_ports run]
set_input_delay -clock lane_clk -min 0.0 [get_ports run]

# ==================================================================
# Reset
# ==================================================================

set reset_stages [get_cells lane_reset.stages*]
set_input_delay 0.0 -clock lane_clk [get_ports rst_n]
set_max_delay [expr {0.25 * $word_period}] -ignore_clock_latency -from [get_ports rst_n] -to $reset_stages
set_false_path -hold -from [get_ports rst_n] -to $reset_stages

set strobe_reset [get_cells lane_reset.stages*]
set_max_delay $word_period -ignore_clock_latency -from $strobe_reset -to [all_registers -clock lane_clk -async_pins]
set_max_delay $word_period -ignore_clock_latency -from $strobe_reset -to [get_clocks entry_clock]
set_false_path -hold -from $strobe_reset -to [get_clocks entry_clock]

# ==================================================================
# Divided strobe clock
# ==================================================================

# entry_clock rises four strobe periods after a hold load, and the holds and the load flags
# stand for eight periods, so the entry side gets four periods of setup and hold.
set loaded_e [get_cells {deserialiser.hold_e* deserialiser.loaded* deserialiser.divider[3]*}]
set loaded_o [get_cells deserialiser.hold_o*]

set_multicycle_path -setup -start 4 -from $loaded_e -to [get_clocks entry_clock]
set_multicycle_path -hold  -start 7 -from $loaded_e -to [get_clocks entry_clock]
set_multicycle_path -setup -start 4 -from $loaded_o -to [get_clocks entry_clock]
set_multicycle_path -hold  -start 7 -from $loaded_o -to [get_clocks entry_clock]

# ==================================================================
# Strobe domain crossings
# ==================================================================

# FIFO entries are read at least two word clocks after their pointer moved, because the
# strobe lane passes the pointer through its two-stage synchroniser first.
set fifo_memory [get_cells deserialiser.memory*]
set_max_delay $word_period -ignore_clock_latency -from $fifo_memory -to [get_clocks wclk]
set_false_path -hold -from $fifo_memory -to [get_clocks wclk]

# Slips and the half-speed modes change only while the divider is held, a word clock or
# more before the run request releases it.
set held_settings [get_ports {bank_slip word_slip* half wide}]
foreach strobe_clock {lane_clk entry_clock} {
    set_max_delay $word_period -ignore_clock_latency -from $held_settings -to [get_clocks $strobe_clock]
    set_false_path -hold -from $held_settings -to [get_clocks $strobe_clock]
}
