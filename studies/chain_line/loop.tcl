#!/usr/bin/env tclsh
# The sizing's stage loop screen (five corners, 1.1 and 1.3 V, -40 and 125 degC) on N = 28,
# K = 2, 4/4 um pair units, subtractions after stages 1 and 2, from the sizing's starting sizes
# (native cascode on each follower) with the tail and bias-diode unit W/L (um), the load unit
# W/L and the length of the nulling element's 2 um wide bias copy given
# usage: tclsh studies/chain_line/loop.tcl TAIL_W TAIL_L LOAD_W LOAD_L SOURCE_L
set here [file dirname [file normalize [info script]]]
source [file join $here .. .. sizing chain.tcl]
source [file join $here .. .. sizing design.tcl]
lassign $argv tail_w tail_l width length source_l
set sizing::workers [expr {[info exists ::env(WORKERS)] ? $::env(WORKERS) : 4}]
set sizes [sizing::candidate_sizes $design 28 2 {1 2} 4]
dict set sizes stage tail w $tail_w
dict set sizes stage tail l $tail_l
dict set sizes stage load w $width
dict set sizes stage load l $length
dict set sizes stage nulling source_l $source_l
set folder [file normalize [file join $here .. .. build studies chain_line loop_${tail_w}_${tail_l}_${width}_${length}_$source_l]]
set margins [sizing::loop_screen $folder sky130A {tt ss ff sf fs} [list $sizes]]
set name [sizing::candidate_name $sizes]
puts "tail $tail_w/$tail_l um, load $width/$length um, bias copy 2/$source_l um: [sizing::loop_summary $name $margins]; least gain margin\
    [format %.1f [lindex [dict get $margins $name gm] 0]] dB ([lrange [dict get $margins $name gm] 1 end])"
