#!/usr/bin/env tclsh
# Figures of the ctat bench: bias law, VREF sensitivity and line regulation of rk_ctat

# Magnitudes of the second column, because ngspice writes the currents with either sign
proc magnitudes {rows} {
    return [lmap row $rows {list [lindex $row 0] [expr {abs([lindex $row 1])}]}]
}

proc two_rows {path} {
    set rows [magnitudes [law::read_table $path 2]]
    if {[llength $rows] != 2} {
        error "ctat_post: $path has [llength $rows] rows, want 2"
    }
    return [concat {*}$rows]
}

if {[catch {
    source [file join [file dirname [info script]] .. .. tools law.tcl]
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "ctat_post: SIGNOFF_DIR is not set"
    }
    set run $::env(SIGNOFF_DIR)

    # bias law
    set law [law::sweep_exponents [file join $run ctat_law.txt]]

    # VREF and supply
    set vref_sens [law::sensitivity {*}[two_rows [file join $run ctat_vref.txt]]]
    set line [law::line_pct_per_v {*}[two_rows [file join $run ctat_line.txt]]]

    set report [list law_cold [dict get $law cold] law_hot [dict get $law hot] \
        vref_sens $vref_sens line_pct_per_v $line]
} message]} {
    puts stderr $message
    exit 1
}

foreach {name value} $report {
    puts [format "%s = %.6g" $name $value]
}
