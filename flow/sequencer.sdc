# ======================================================================================================
# sequencer.sdc    constraints of the sequencer at 1 MHz
# ======================================================================================================

current_design sequencer

set period      1000.0
set async_bound 100.0
set fall_bound  10.0

# ------------------------------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------------------------------
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# ------------------------------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

set_input_delay -clock clk 0.0 [get_ports {en pgood}]

# PGOOD and EN are asynchronous to the clock. They drive the registers' clear and the output gate,
# and the two-flop synchroniser resolves the release, so their paths keep an upper bound and no
# hold or removal check.
set_max_delay $async_bound -ignore_clock_latency -from [get_ports {en pgood}]
set_false_path -hold -from [get_ports {en pgood}]

# READY releases the load's own reset, which is asynchronous, and it must fall within a gate delay
# of PGOOD or EN.
set_max_delay $fall_bound -from [get_ports {en pgood}] -to [get_ports ready]
set_max_delay $fall_bound -to [get_ports ready]

# ------------------------------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------------------------------
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late  1.05 -cell_delay -net_delay
