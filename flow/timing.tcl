# ----------------------------------------------------------------------------
# timing.tcl  worst slack of the routed block at one corner
# ----------------------------------------------------------------------------

foreach name {TIMING_LIBERTY TIMING_RULES TIMING_ODB TIMING_SDC TIMING_OUT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
}
set out $::env(TIMING_OUT)

# ----------------------------------------------------------------------------
# Design and constraints
# ----------------------------------------------------------------------------

foreach liberty $::env(TIMING_LIBERTY) {
    read_liberty $liberty
}
read_db $::env(TIMING_ODB)

set ::clock_tree_built 1
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Parasitics
# ----------------------------------------------------------------------------

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(TIMING_RULES)
write_spef $out.spef
read_spef $out.spef

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

report_parasitic_annotation -report_unannotated > $out.annotation.rpt
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 3 > $out.setup.rpt
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 3 > $out.hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $out.electrical.rpt
check_setup -verbose > $out.check_setup.rpt

# A path left unclocked or unconstrained would drop out of the worst slack.
if {[file size $out.check_setup.rpt] > 0} {
    error "check_setup found incomplete constraints, see $out.check_setup.rpt"
}

set setup [worst_slack -max]
set hold  [worst_slack -min]
foreach slack [list $setup $hold] {
    if {![string is double -strict $slack] || abs($slack) > 1e6} {
        error "no timed path: worst slack $slack"
    }
}

set result [open $out.slack w]
puts $result "setup $setup"
puts $result "hold $hold"
close $result
