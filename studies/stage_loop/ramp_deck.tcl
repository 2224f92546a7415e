#!/usr/bin/env tclsh
# Study deck: the closed chain from a 10 us supply ramp, Vref's ripple from 80 to 100 us
# usage: ramp_deck.tcl TAG CORNER VDD TEMP {sizes path value ...}
source [file join [file dirname [file normalize [info script]]] study_sizes.tcl]
set body [circuit::chain $sizes [dict get $sizes chain subtract_after]]
regsub -all {I = ([0-9.e-]+)\*pwr} $body {I = v(ramp)*\1*pwr} body
set text "* ramp $tag\n.options reltol=1e-4 gmin=1e-14 seed=1 itl1=1000 gminsteps=100 method=gear\n"
append text ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $corner\n.temp $temp\n"
append text "Vdd vdd 0 PWL(0 0 10u $vdd)\nBramp ramp 0 V = min(1, max(0, v(vdd)/$vdd))\n$body\n"
append text ".control\nset num_threads=1\ntran 20n 100u\nmeas tran vref_end find v(vref) at=100u\n"
append text "meas tran vref_pp pp v(vref) from=80u to=100u\n.endc\n.end\n"
set handle [open $tag.sp w]
puts $handle $text
close $handle
