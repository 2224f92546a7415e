#!/usr/bin/env tclsh
# Figures printed by a bench log as "name = number"

namespace eval figures {
    variable number {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
    # ngspice follows some measures with where they were taken (at=, from= ... to=)
    variable tail {^(?:\s*(?:at|from|to|targ|trig|with)\s*=\s*\S+)*\s*$}
}

proc figures::finite {value} {
    if {[catch {expr {double($value)}} real]} {
        return 0
    }
    return [expr {$real == $real && abs($real) <= 1.7976931348623157e308}]
}

# Returns a dict of NAMES to their values, or raises an error that lists every problem found.
# Names match without regard to case, because ngspice prints measures in lower case.
proc figures::read {path names} {
    variable number
    variable tail

    if {![llength $names]} {
        error "figures: no figure names given for $path"
    }
    if {![file exists $path]} {
        error "figures: the log $path does not exist"
    }
    if {![file isfile $path]} {
        error "figures: $path is not a file"
    }
    set handle [open $path]
    set text [::read $handle]
    close $handle
    if {[string trim $text] eq ""} {
        error "figures: the log $path is empty"
    }

    set wanted {}
    foreach name $names {
        dict set wanted [string tolower $name] $name
    }

    set found {}
    set troubled {}
    set problems {}
    set number_of_line 0
    foreach line [split $text \n] {
        incr number_of_line

        # failed measures
        if {[regexp -nocase {^\s*error:\s*measure\s+(\S+)} $line -> name]
                || [regexp -nocase {^\s*\.?meas\w*\s+\w+\s+(\S+).*failed!} $line -> name]} {
            if {[dict exists $wanted [string tolower $name]]} {
                dict set troubled [string tolower $name] 1
                lappend problems "line $number_of_line: the measure of $name failed"
            }
            continue
        }

        if {![regexp {^\s*([A-Za-z_]\w*)\s*=(.*)$} $line -> name rest]} continue
        set key [string tolower $name]
        if {![dict exists $wanted $key]} continue

        set rest [string trim $rest]
        if {$rest eq ""} {
            dict set troubled $key 1
            lappend problems "line $number_of_line: $name has nothing after ="
            continue
        }
        regexp {^(\S+)(.*)$} $rest -> value after
        if {![regexp $number $value] || ![regexp $tail $after] || ![figures::finite $value]} {
            dict set troubled $key 1
            lappend problems "line $number_of_line: $name is not a number: \"$rest\""
            continue
        }

        if {[dict exists $found $key]} {
            lassign [dict get $found $key] earlier earlier_line
            if {$earlier != $value} {
                dict set troubled $key 1
                lappend problems "line $number_of_line: $name is printed again with another value:\
                    $earlier on line $earlier_line, then $value"
            }
            continue
        }
        dict set found $key [list $value $number_of_line]
    }

    set result {}
    set missing {}
    dict for {key name} $wanted {
        if {[dict exists $found $key]} {
            dict set result $name [lindex [dict get $found $key] 0]
        } elseif {![dict exists $troubled $key]} {
            lappend missing $name
        }
    }
    if {[llength $missing]} {
        lappend problems "no line \"NAME = number\" for [join $missing {, }]"
    }
    if {[llength $problems]} {
        error "figures: $path: [join $problems {; }]"
    }
    return $result
}

# command line
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh tools/figures.tcl LOG NAME ..."
        exit 2
    }
    if {[catch {figures::read [lindex $argv 0] [lrange $argv 1 end]} figures]} {
        puts stderr $figures
        exit 1
    }
    dict for {name value} $figures {
        puts "$name = $value"
    }
}
