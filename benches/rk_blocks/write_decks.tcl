#!/usr/bin/env tclsh
# Writes the rk_blocks chain bench decks from sizing/sizes.tcl into FOLDER, and their twins on the laid-out primitives from the stage netlist STAGE
# Usage: write_decks.tcl [FOLDER [STAGE]]

set here [file dirname [file normalize [info script]]]
if {[catch {
    source [file join $here decks.tcl]
    set sizes_file [file join $here .. .. sizing sizes.tcl]
    if {![file readable $sizes_file]} {
        error "no readable sizes file $sizes_file"
    }
    source $sizes_file
    set folder [expr {[llength $argv] ? [lindex $argv 0] : $here}]
    set stage [expr {[llength $argv] > 1 ? [lindex $argv 1] : [file join $here .. .. cells rk_ptat_stage.spice]}]
    if {![file readable $stage]} {
        error "no readable stage netlist $stage"
    }
    set handle [open $stage]
    set netlist [read $handle]
    close $handle
    file mkdir $folder
    dict for {name text} [decks::all $sizes $netlist] {
        set handle [open [file join $folder $name.spice] w]
        puts -nonewline $handle $text
        close $handle
    }
} message]} {
    puts stderr "write_decks: $message"
    exit 1
}
