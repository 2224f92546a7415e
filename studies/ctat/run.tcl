#!/usr/bin/env tclsh
# Runs the attempt decks at tt, ss and ff and prints the two law exponents of each

source [file join [file dirname [file normalize [info script]]] deck.tcl]

set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
if {![file exists $library]} {
    puts stderr "run: no kit models at $library"
    exit 1
}
set out [file join $root build studies ctat]
set decks [lsort [glob -directory $here attempt*.sp]]

proc run_deck {deck corner} {
    global out here library
    set name [file rootname [file tail $deck]]
    set folder [file join $out ${name}_$corner]
    file delete -force $folder
    file mkdir $folder
    set handle [open $deck]
    set text [read $handle]
    close $handle
    if {![regsub -line {^\.lib .*$} $text ".lib $library $corner" text]} {
        error "run: $deck has no .lib line"
    }
    regsub -all -line {^\.include (\S+)$} $text ".include [file join $here \\1]" text
    if {[catch {run_in_folder $folder $text} message] || ![file exists [file join $folder sweep.txt]]} {
        error "run: $name at $corner gave no sweep: $message"
    }
    set result [law::sweep_exponents [file join $folder sweep.txt]]
    set log [open [file join $folder run.log]]
    set extra ""
    foreach line [split [read $log] \n] {
        if {[regexp {^sens_27 = (\S+)} $line -> value]} {
            set extra [format " d(ln I)/dVREF %.2f /V" $value]
        }
    }
    close $log
    return [format "%-24s %-3s cold %6.3f  hot %6.3f%s" $name $corner \
        [dict get $result cold] [dict get $result hot] $extra]
}

foreach deck $decks {
    foreach corner {tt ss ff} {
        if {[catch {run_deck $deck $corner} line]} {
            puts stderr $line
            exit 1
        }
        puts $line
    }
}
