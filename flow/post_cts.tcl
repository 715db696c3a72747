# ----------------------------------------------------------------------------
# post_cts.tcl  timing repair against the built clock tree
# ----------------------------------------------------------------------------

set ::clock_tree_built 1
read_sdc $::env(TEST_CONTROL_SDC)

repair_timing_helper

set result [catch { detailed_placement } message]
if {$result != 0} {
    error "Detailed placement failed after timing repair: $message"
}
check_placement -verbose
