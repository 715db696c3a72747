# ----------------------------------------------------------------------------
# constraint.sdc  timing constraints of test_control
# ----------------------------------------------------------------------------

current_design test_control

set clock_period   100.0
set port_fraction  0.2
set port_delay     [expr {$clock_period * $port_fraction}]
set switch_load    0.010
set switch_slew    1.0
set input_driver   sky130_fd_sc_hd__buf_4
set sync_budget    10.0

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set inputs  [all_inputs -no_clocks]
set outputs [all_outputs]

set_driving_cell -lib_cell $input_driver $inputs
set_input_delay  -clock clk -max $port_delay $inputs
set_input_delay  -clock clk -min 0.0         $inputs

set_load           $switch_load $outputs
set_max_transition $switch_slew $outputs
set_output_delay   -clock clk -max $port_delay $outputs
set_output_delay   -clock clk -min 0.0         $outputs

# ----------------------------------------------------------------------------
# Asynchronous inputs
# ----------------------------------------------------------------------------

# en and ready only clear the reset synchroniser
set_false_path -from [get_ports {en ready}]

# set_max_delay, not a false path, into the first synchroniser stage
# The bound counts from the input delay, so sync_budget is what the wire to
# the first flop gets. It keeps the two test bits within a clock of each other.
set synchronised [get_ports {test[*] start comp_high comp_low}]
set_max_delay -ignore_clock_latency -from $synchronised [expr {$port_delay + $sync_budget}]
set_false_path -hold -from $synchronised

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
