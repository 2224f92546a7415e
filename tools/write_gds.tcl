# Magic batch: writes build/gds/CELL.gds for each cell named after this script, from build/mag
set root [file normalize [file join [file dirname [info script]] ..]]
set cells [lrange $argv [expr {[lsearch -glob $argv *write_gds.tcl] + 1}] end]
file mkdir [file join $root build gds]
foreach cell $cells {
    set gds [file join $root build gds $cell.gds]
    file delete $gds
    load [file join $root build mag $cell.mag] -silent
    gds write $gds
    if {![file exists $gds]} {
        puts stderr "write_gds: no GDS written for $cell"
        exit 1
    }
}
quit -noprompt
