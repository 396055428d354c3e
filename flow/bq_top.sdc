# ------------------------------------------------------------------
# bq_top.sdc : timing constraints of the Bunquat logic
# ------------------------------------------------------------------

# ==================================================================
# Clocks
# ==================================================================

set word_period    10.0
set serial_period  5.0
set strobe_period  1.25

# wclk is constrained at full rate. clk200 is twice wclk with rising edges aligned, so
# the serialiser's reads of the word register are timed as one related pair.
create_clock -name wclk   -period $word_period   [get_ports wclk]
create_clock -name clk200 -period $serial_period [get_ports clk200]
create_clock -name sclk   -period $strobe_period [get_ports sclk]

# sclk also clocks the FIFO's write side, where a count of eight strobe periods loads one
# entry. The count is an enable on sclk rather than a clock of its own, so there is no
# divided clock to declare, and the entry's paths are timed at the strobe period.

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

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
# Ports
# ==================================================================

# Budgets count from the mean clock arrival at the registers once the tree is built.
source /opt/signoff/sdc.tcl

# A fifth of the period outside for the setup budget, a twentieth for hold. The hook that
# reads this file after the tree runs it inside a procedure, so nothing here is global.

set word_inputs [get_ports {tx_word* tx_valid train_req idle_req wake_req reg_we reg_addr* reg_wdata*}]
set word_outputs [get_ports {tx_ready reg_rdata* tx_en tx_bal rx_zero rx_zcode* rx_tap* rx_trim*
                             strobe_coarse* strobe_fine* clk_en rx_word* rx_valid mode_half trained
                             busy error_flag error_lane* error_slicer* error_phase* cycles* phase*}]
set serial_outputs [get_ports {tx_msb* tx_lsb*}]
set strobe_inputs [get_ports rx_q*]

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
constrain_ports sclk   $strobe_period $strobe_inputs {}

# ==================================================================
# Reset
# ==================================================================

# rst_n is asynchronous and reaches only the three reset synchronisers, whose second
# stage resolves a late release. Its path keeps a bound of a quarter word period, and the
# input delay is there only so that check_setup finds every input constrained.
set reset_stages [get_cells {wclk_reset.stages* clk200_reset.stages* sclk_reset.stages*}]
set_input_delay 0.0 -clock wclk [get_ports rst_n]
set_max_delay [expr {0.25 * $word_period}] -ignore_clock_latency -from [get_ports rst_n] -to $reset_stages
set_false_path -hold -from [get_ports rst_n] -to $reset_stages

# ==================================================================
# Strobe domain crossings
# ==================================================================

# The strobe domain and the word clock are asynchronous. Each crossing is bounded rather
# than cut by clock groups, so that a long route still shows. OpenSTA spells -datapath_only
# as -ignore_clock_latency, and the hold check is cut separately.

# Gray write pointer and the run request with its Gray epoch: one strobe period keeps a
# pointer within one step of its neighbours at the first synchroniser stage.
set_max_delay $strobe_period -ignore_clock_latency \
    -from [get_clocks sclk] -to [get_cells deserialiser.fifo.write_pointer_sync.first*]
set_false_path -hold -from [get_clocks sclk] -to [get_cells deserialiser.fifo.write_pointer_sync.first*]

set_max_delay $strobe_period -ignore_clock_latency \
    -from [get_clocks wclk] -to [get_cells deserialiser.strobe_sync.first*]
set_false_path -hold -from [get_clocks wclk] -to [get_cells deserialiser.strobe_sync.first*]

# FIFO entries are read at least two word clocks after their pointer moved, because the
# pointer passes the two-stage synchroniser first. One word period bounds the read.
set fifo_memory [get_cells deserialiser.fifo.group*memory*]
set_max_delay $word_period -ignore_clock_latency -from $fifo_memory -to [get_clocks wclk]
set_false_path -hold -from $fifo_memory -to [get_clocks wclk]

# Bank and word slips change only while the divider is held, a word clock or more before
# the run request releases it. One word period bounds them.
set slip_registers [get_cells {registers.bank_slip* registers.word_slip*}]
set_max_delay $word_period -ignore_clock_latency -from $slip_registers -to [get_clocks sclk]
set_false_path -hold -from $slip_registers -to [get_clocks sclk]
