#!/usr/bin/env tclsh
# The 4/2 um pair unit at K = 2, subtractions after stages 1 and 2, N = 36, 40 and 44, from the
# sizing's starting sizes (sizing/design.tcl: 8/8 um tail unit, native cascode on each follower),
# with the mirror and amplifier units W/L (um) given: each candidate's least headroom margin at
# five corners, 1.1 and 1.3 V, its worst line and least DC rejection (the sizing's screens), and
# with LOOP=1 the least phase margin of its stages (the sizing's loop screen, N = 40 and 44).
# usage: tclsh studies/chain_line/pair2.tcl MIRROR_W MIRROR_L [LOOP]
set here [file dirname [file normalize [info script]]]
source [file join $here .. .. sizing chain.tcl]
source [file join $here .. .. sizing design.tcl]
lassign $argv width length loop
set sizing::workers [expr {[info exists ::env(WORKERS)] ? $::env(WORKERS) : 4}]
set corners {tt ss ff sf fs}
set candidates {}
foreach n {36 40 44} {
    set sizes [sizing::candidate_sizes $design $n 2 {1 2} 2]
    foreach part {mirror amplifier} {
        dict set sizes stage $part w $width
        dict set sizes stage $part l $length
    }
    # the nulling element's level device is the amplifier's unit scaled to the copy's current
    dict set sizes stage nulling level_w [expr {$width / 4.0}]
    lappend candidates $sizes
}
set folder [file normalize [file join $here .. .. build studies chain_line pair2_${width}_$length]]
set runs [sizing::supply_runs $folder sky130A $corners $candidates]
foreach sizes $candidates {
    set name [sizing::candidate_name $sizes]
    set worst {}
    foreach vdd {1.1 1.3} {
        foreach corner $corners {
            set evaluation [dict get $runs $vdd $name $corner]
            if {$worst eq "" || [dict get $evaluation margin] < [lindex $worst 0]} {
                set worst [list [dict get $evaluation margin] [dict get $evaluation margin_device] $corner $vdd \
                    [dict get $evaluation margin_temp]]
            }
        }
    }
    set figures [dict create $name [sizing::supply_figures $runs $name $corners]]
    puts "$name, mirror and amplifier $width/$length um: least margin [format %.0f [expr {1000 * [lindex $worst 0]}]] mV\
        ([lrange $worst 1 end]); [sizing::supply_summary $name $figures]"
}
if {$loop eq "1"} {
    set margins [sizing::loop_screen [file join $folder loop] sky130A $corners [lrange $candidates 1 end]]
    foreach sizes [lrange $candidates 1 end] {
        puts "stage loop: [sizing::loop_summary [sizing::candidate_name $sizes] $margins]"
    }
}
