#!/usr/bin/env tclsh
# Runs every tests/t_*.tcl, or those named on the command line, and ends with "N passed, N failed".
# A failing case listed in tests/misses does not fail the run.

source [file join [file dirname [info script]] harness.tcl]
cd $harness::root
harness::load_misses tests/misses

set files $argv
if {![llength $files]} {
    set files [lsort [glob -nocomplain tests/t_*.tcl]]
}
foreach file $files {
    puts "== $file"
    if {[catch {uplevel #0 [list source $file]} message]} {
        incr harness::failed
        puts "FAIL  $file: the file stopped: [lindex [split $message \n] 0]"
    }
}

set unlisted [expr {$harness::failed - [llength $harness::missed]}]
if {[llength $harness::missed]} {
    puts "listed misses that still fail: [join $harness::missed {, }]"
}
if {[llength $harness::unexpected]} {
    puts "listed misses that now pass (take them off tests/misses): [join $harness::unexpected {, }]"
}
puts "$harness::passed passed, $harness::failed failed"
exit [expr {$unlisted > 0 || [llength $harness::unexpected] > 0}]
