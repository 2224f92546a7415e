#!/usr/bin/env tclsh
# Writes the stage_loop, stage_step, chain_step, chain_line and chain_psrr decks from sizing/sizes.tcl, into FOLDER when given

set here [file dirname [file normalize [info script]]]
if {[catch {
    source [file join $here decks.tcl]
    set sizes_file [file join $here .. .. sizing sizes.tcl]
    if {![file readable $sizes_file]} {
        error "no readable sizes file $sizes_file"
    }
    source $sizes_file
    set folder [expr {[llength $argv] ? [lindex $argv 0] : $here}]
    file mkdir $folder
    dict for {name text} [decks::all $sizes] {
        set handle [open [file join $folder $name.spice] w]
        puts -nonewline $handle $text
        close $handle
    }
} message]} {
    puts stderr "write_decks: $message"
    exit 1
}
