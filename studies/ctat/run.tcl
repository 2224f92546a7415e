#!/usr/bin/env tclsh
# Runs the attempt decks at tt, ss and ff and prints the two law exponents of each

source [file join [file dirname [file normalize [info script]]] deck.tcl]

set usage "usage: tclsh studies/ctat/run.tcl ?-kit sky130A? ?-corners {tt ss ff}? ?-decks {FILE ...}?"
set options [dict create -kit sky130A -corners {tt ss ff} -decks [lsort [glob -nocomplain -directory $here attempt*.sp]]]
if {[llength $argv] % 2} {
    puts stderr $usage
    exit 2
}
foreach {option value} $argv {
    if {![dict exists $options $option]} {
        puts stderr "run: unknown option $option\n$usage"
        exit 2
    }
    dict set options $option $value
}
set kit [dict get $options -kit]
set library [file join $::env(PDK_ROOT) $kit libs.tech combined sky130.lib.spice]
if {![file exists $library]} {
    puts stderr "run: no kit $kit with combined models at $library"
    exit 1
}
foreach corner [dict get $options -corners] {
    if {$corner ni {tt ss ff sf fs}} {
        puts stderr "run: no corner $corner (tt ss ff sf fs)"
        exit 1
    }
}
set decks [dict get $options -decks]
if {![llength $decks]} {
    puts stderr "run: no deck to run"
    exit 1
}
foreach deck $decks {
    if {![file isfile $deck]} {
        puts stderr "run: no deck $deck"
        exit 1
    }
}
set out [file join $root build studies ctat]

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
    foreach corner [dict get $options -corners] {
        if {[catch {run_deck $deck $corner} line]} {
            puts stderr $line
            exit 1
        }
        puts $line
    }
}
