#!/usr/bin/env tclsh
# Phase margin / gain margin / crossover of the four stages of one open-chain loop run
source [file join [file dirname [file normalize [info script]]] .. .. tools loop.tcl]
set tag [lindex $argv 0]
set words {}
for {set k 1} {$k <= 4} {incr k} {
    if {[catch {loop::margins [loop::response ${tag}_loop${k}_v.txt ${tag}_loop${k}_i.txt]} m]} {
        lappend words "stage $k: $m"
        continue
    }
    lappend words [format "%.1f/%.1f/%.0fk" [dict get $m pm_deg] [dict get $m gm_db] [expr {[dict get $m fc_hz] / 1e3}]]
}
puts [join $words "  "]
