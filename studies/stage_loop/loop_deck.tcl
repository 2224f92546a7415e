#!/usr/bin/env tclsh
# Study deck: the open chain from a fixed Vref, each stage's loop broken at FB in turn
# usage: loop_deck.tcl TAG CORNER VDD TEMP {sizes path value ...}
source [file join [file dirname [file normalize [info script]]] study_sizes.tcl]
set after [dict get $sizes chain subtract_after]
set body [circuit::chain $sizes $after]

# The chain's own nodeset sends the cold operating point to a wrong state, so it goes
regsub -line {^\.nodeset.*$} $body {} body
regsub -line {^Baverage .*$} $body {Vfixed vref 0 0.612} body
for {set k 1} {$k <= 4} {incr k} {
    regsub "Xstage$k vddstage$k 0 i$k o$k o$k" $body "Xstage$k vddstage$k 0 i$k fbl$k o$k" body
    append body "\nVl$k fb$k fbl$k 0\nVz$k fb$k o$k dc 0 ac 0\nIz$k 0 fb$k dc 0 ac 0"
}
set text "* open chain loop $tag\n.options reltol=1e-4 gmin=1e-14 seed=1 itl1=1000 gminsteps=100\n"
append text ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $corner\n.temp $temp\nVdd vdd 0 $vdd\n$body\n"
append text ".control\nset num_threads=1\nset wr_singlescale\nop\n"
for {set k 1} {$k <= 4} {incr k} {
    append text "alter vz$k acmag=1\nac dec 40 1e-4 1e9\nwrdata ${tag}_loop${k}_v.txt vr(o$k) vi(o$k) vr(fb$k) vi(fb$k)\nalter vz$k acmag=0\n"
    append text "alter iz$k acmag=1\nac dec 40 1e-4 1e9\nwrdata ${tag}_loop${k}_i.txt real(i(vz$k)) imag(i(vz$k)) real(i(vl$k)) imag(i(vl$k))\nalter iz$k acmag=0\n"
}
append text ".endc\n.end\n"
set handle [open $tag.sp w]
puts $handle $text
close $handle
