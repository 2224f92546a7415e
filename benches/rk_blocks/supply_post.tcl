#!/usr/bin/env tclsh
# Figures of the chain_line bench (argument "line": Vref's change from 1.1 to 1.3 V in mV/V,
# absolute) and of the chain_psrr bench (argument "psrr": the rejection at DC and 1 kHz in dB,
# psrr_dc_db and psrr_1k_db as the bandgap's own psrr bench names them; signoff reads a figure
# name only when it starts with a letter)

if {[catch {
    source [file join [file dirname [info script]] .. .. tools supply.tcl]
    if {[llength $argv] != 1 || [lindex $argv 0] ni {line psrr}} {
        error "supply_post: usage: tclsh supply_post.tcl line|psrr"
    }
    set mode [lindex $argv 0]
    foreach name {SIGNOFF_DIR SIGNOFF_PROCESS} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "supply_post: $name is not set"
        }
    }
    if {$::env(SIGNOFF_PROCESS) ni {tt ss ff sf fs}} {
        error "supply_post: SIGNOFF_PROCESS \"$::env(SIGNOFF_PROCESS)\" is not one of tt ss ff sf fs"
    }
    set run $::env(SIGNOFF_DIR)
    if {$mode eq "line"} {
        foreach end {low high} {
            supply::check_op [file join $run chain_line_op_$end.txt]
        }
        set report [list mv_per_v [expr {abs([supply::line_mv_per_v [file join $run chain_line.txt]])}]]
    } else {
        supply::check_op [file join $run chain_psrr_op.txt]
        set figures [supply::rejection [file join $run chain_psrr_ac.txt]]
        set report [list psrr_dc_db [dict get $figures dc_db] psrr_1k_db [dict get $figures 1k_db]]
    }
} message]} {
    puts stderr $message
    exit 1
}

foreach {name value} $report {
    puts [format "%s = %.6g" $name $value]
}
