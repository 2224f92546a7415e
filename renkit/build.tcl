# Magic batch driver: builds the cells named on the command line into build/mag.
# Run as: magic -dnull -noconsole -rcfile <kit magicrc> renkit/build.tcl CELL ...

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root renkit renkit.tcl]
source [file join $root renkit cells.tcl]

snap internal
set out [file join $root build mag]
file mkdir $out
# Magic passes its own options in argv too: the cells follow this script's name
set cells [lrange $argv [expr {[lsearch -glob $argv *build.tcl] + 1}] end]
set status 0
foreach cell $cells {
    if {![dict exists $renkit_cells $cell]} {
        puts stderr "build: no cell $cell in renkit/cells.tcl"
        set status 1
        continue
    }
    # A layout left from an earlier run must not stand in for one that fails now
    file delete [file join $out $cell.mag]
    set spec [dict get $renkit_cells $cell]
    set generator [lindex $spec 0]
    if {[catch {renkit::$generator {*}[lrange $spec 1 end] -name $cell -dir $out} message]} {
        puts stderr "build: $cell: $message"
        set status 1
    } else {
        puts "build: wrote $message"
    }
}
if {$status} {
    exit 1
}
quit -noprompt
