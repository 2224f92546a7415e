# Magic batch: writes CELL.gds for each cell named after this script, from build/mag to build/gds,
# or from the folders RENKIT_MAG_DIR and RENKIT_GDS_DIR where those are set (the tests' scratch)
set root [file normalize [file join [file dirname [info script]] ..]]
set cells [lrange $argv [expr {[lsearch -glob $argv *write_gds.tcl] + 1}] end]
set mag_dir [expr {[info exists env(RENKIT_MAG_DIR)] ? $env(RENKIT_MAG_DIR) : [file join $root build mag]}]
set gds_dir [expr {[info exists env(RENKIT_GDS_DIR)] ? $env(RENKIT_GDS_DIR) : [file join $root build gds]}]
if {$cells eq {}} {
    puts stderr "write_gds: no cell named"
    exit 1
}
file mkdir $gds_dir
foreach cell $cells {
    set gds [file join $gds_dir $cell.gds]
    file delete $gds
    set mag [file join $mag_dir $cell.mag]
    # Magic's load makes an empty cell from a missing file, which would write an empty GDS
    if {![file exists $mag]} {
        puts stderr "write_gds: no layout $mag"
        exit 1
    }
    load $mag -silent
    gds write $gds
    if {![file exists $gds]} {
        puts stderr "write_gds: no GDS written for $cell"
        exit 1
    }
}
quit -noprompt
