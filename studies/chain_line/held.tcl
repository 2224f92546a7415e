#!/usr/bin/env tclsh
# Vref's line (change from 1.1 to 1.3 V, mV/V) of the chain on the stage-loop sizing at -40, 27
# and 125 degC, with each supply path held in turn (circuit::chain's HELD), for one tail unit and
# with or without the follower's native cascode.
# usage: tclsh studies/chain_line/held.tcl "CORNERS" TAIL_L TAIL_W CASCODE(0|1) [GROUPS...]
set here [file dirname [file normalize [info script]]]
source [file join $here .. .. sizing lib chain.tcl]
source [file join $here stage_loop_sizes.tcl]
lassign $argv corners tail_l tail_w cascode
set groups [lrange $argv 4 end]
if {![llength $groups]} {
    set groups {none tails loads nulling followers all}
}
dict set sizes stage tail l $tail_l
dict set sizes stage tail w $tail_w
if {$cascode} {
    dict set sizes addsub cascode {model nfet_03v3_nvt w 4 l 0.6}
}
set sizing::workers [expr {[info exists ::env(WORKERS)] ? $::env(WORKERS) : 4}]
set folder [file join $here .. .. build studies chain_line held_${tail_l}_${tail_w}_$cascode]
set after [dict get $sizes chain subtract_after]
set jobs {}
foreach corner $corners {
    foreach group $groups {
        set held [dict get {none {} tails tails loads loads nulling nulling followers followers
            all {tails loads nulling followers}} $group]
        foreach vdd {1.1 1.3} {
            set name ${corner}_${group}_[string map {. p} $vdd]
            dict set jobs $name [chain::deck "held $held" $sizes $after sky130A $corner $vdd $name.data $held]
        }
    }
}
sizing::run_decks $folder $jobs
puts "corner  held  line at -40 / 27 / 125 degC (mV/V)"
foreach corner $corners {
    foreach group $groups {
        set row [list $corner $group]
        foreach vdd {1.1 1.3} {
            set table($vdd) [sizing::table [file join $folder ${corner}_${group}_[string map {. p} $vdd].data] {temp-sweep v(vref)}]
        }
        foreach temp {-40 27 125} {
            set low [fit::at [dict get $table(1.1) temp-sweep] [dict get $table(1.1) v(vref)] $temp]
            set high [fit::at [dict get $table(1.3) temp-sweep] [dict get $table(1.3) v(vref)] $temp]
            lappend row [format %.2f [expr {1000 * ($high - $low) / 0.2}]]
        }
        puts [join $row "  "]
    }
}
