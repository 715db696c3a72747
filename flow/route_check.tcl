# ----------------------------------------------------------------------------
# route_check.tcl  routing DRC and antenna count of the routed block
# ----------------------------------------------------------------------------

foreach name {CHECK_ODB CHECK_OUT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
}
set out $::env(CHECK_OUT)

read_db $::env(CHECK_ODB)
set block [ord::get_db_block]

# ----------------------------------------------------------------------------
# Detailed router DRC
# ----------------------------------------------------------------------------

drt::check_drc -output_file $out.drc.rpt -marker_name route_check
if {![file exists $out.drc.rpt]} {
    error "check_drc wrote no report"
}
set category [$block findMarkerCategory route_check]
if {$category eq "NULL"} {
    error "check_drc left no marker category"
}
set drc [$category getMarkerCount]

# ----------------------------------------------------------------------------
# Antennas
# ----------------------------------------------------------------------------

set antenna [check_antennas -report_file $out.antenna.rpt]
if {![string is integer -strict $antenna]} {
    error "check_antennas returned '$antenna'"
}

# ----------------------------------------------------------------------------
# Size
# ----------------------------------------------------------------------------

# Logic cells only, without taps and fillers
set cells 0
foreach instance [$block getInsts] {
    if {[[$instance getMaster] getType] eq "CORE"} {
        incr cells
    }
}
set die [$block getDieArea]

set result [open $out.count w]
puts $result "drc $drc"
puts $result "antenna $antenna"
puts $result "cells $cells"
puts $result "die_um [ord::dbu_to_microns [$die dx]] [ord::dbu_to_microns [$die dy]]"
close $result
