#!/usr/bin/env tclsh
# The chain_step bench (the closed chain from a 10 us supply ramp, core and averaging ideal) on
# N = 28, K = 2, 4/4 um pair units, subtractions after stages 1 and 2, from the sizing's
# starting sizes with the tail and bias-diode unit, the load unit and the nulling element's bias
# copy given, at ss and fs, -40 degC, 1.1 and 1.3 V: Vref's peak to peak from 80 to 100 us and
# its distance from the operating point at 100 us, in mV
# usage: tclsh studies/chain_line/ramp.tcl TAIL_W TAIL_L LOAD_W LOAD_L SOURCE_L [SOURCE_W, 2 um]
set here [file dirname [file normalize [info script]]]
source [file join $here .. .. sizing chain.tcl]
source [file join $here .. .. sizing design.tcl]
lassign $argv tail_w tail_l load_w load_l source_l source_w
if {$source_w eq ""} {
    set source_w 2
}
set sizes [sizing::candidate_sizes $design 28 2 {1 2} 4]
dict set sizes stage tail w $tail_w
dict set sizes stage tail l $tail_l
dict set sizes stage load w $load_w
dict set sizes stage load l $load_l
dict set sizes stage nulling source_l $source_l
dict set sizes stage nulling source_w $source_w
set deck [dict get [decks::all $sizes] chain_step]
set folder [file normalize [file join $here .. .. build studies chain_line ramp_${tail_w}_$tail_l]]
set stage [circuit::stage rk_ptat_stage [dict get $sizes stage]]
set jobs {}
foreach {corner vdd} {ss 1.1 ss 1.3 fs 1.1 fs 1.3} {
    set text [string map [list {$PDK_ROOT} $::env(PDK_ROOT) " tt\n" " $corner\n" "{vdd}" $vdd] $deck]
    # the stage from the sizes in place of the cells' includes, which hold the chosen stage
    set lines {}
    foreach line [split $text \n] {
        if {[string match ".include cells/*" $line]} continue
        lappend lines $line
        if {[string match ".lib *" $line]} {
            lappend lines $stage ".temp -40"
        }
    }
    dict set jobs ${corner}_[string map {. p} $vdd] [join $lines \n]
}
set sizing::workers [expr {[info exists ::env(WORKERS)] ? $::env(WORKERS) : 4}]
set logs [sizing::run_decks $folder $jobs]
puts "tail $tail_w/$tail_l um, load $load_w/$load_l um, bias copy $source_w/$source_l um, -40 degC:"
dict for {run log} $logs {
    set figures [sizing::figures $log {ripple_mv error_mv}]
    puts "$run  [join [lmap key {ripple_mv error_mv} {string cat "$key [format %.3f [dict get $figures $key]]"}] {  }]"
}
