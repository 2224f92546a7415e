#!/usr/bin/env tclsh
# Each copy's share of Vref's response to VDD (AC at 1 Hz, real part, mV/V), by superposition:
# every tail, load and nulling copy of each stage hangs from a supply of its own with a bias
# diode of its own on the same ideal law, and each follower from its own supply; one supply at a
# time carries the AC. On the stage-loop sizing with the given tail unit and the follower's
# native cascode.
# usage: tclsh studies/chain_line/copies.tcl CORNER TEMP VDD TAIL_L TAIL_W
set here [file dirname [file normalize [info script]]]
source [file join $here .. .. benches rk_blocks decks.tcl]
source [file join $here .. .. tools kitmode.tcl]
source [file join $here stage_loop_sizes.tcl]
lassign $argv corner temp vdd tail_l tail_w
dict set sizes stage tail l $tail_l
dict set sizes stage tail w $tail_w
dict set sizes addsub cascode {model nfet_03v3_nvt w 4 l 0.6}
set stage [circuit::stage rk_ptat_stage_x [dict get $sizes stage]]
set out {}
foreach line [split $stage \n] {
    if {[string match ".subckt*" $line]} { append line " vt bt vl bl vn bn" }
    if {[string match Xtail* $line]} { set line [string map {" bias vdd vdd " " bt vt vt "} $line] }
    if {[string match Xload* $line]} { set line [string map {" bias vdd vdd " " bl vl vl "} $line] }
    if {[string match Xnsource* $line]} { set line [string map {" bias vdd vdd " " bn vn vn "} $line] }
    lappend out $line
}
set law "[dict get $sizes bias current]*pwr((temper+273.15)/300.15, 2)"
set groups {}
set lines [list "copies $corner $temp $vdd" ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $corner" \
    [join $out \n] ".temp $temp" ".options gmin=1e-14 reltol=1e-4 abstol=1e-15" "Vdd vdd 0 dc $vdd"]
foreach line [decks::chain rk_ptat_stage_x $sizes 0] {
    if {[regexp {^Xstage(\d) } $line -> k]} {
        set line [string map [list " bias rk_ptat_stage_x" " bias vt$k bt$k vl$k bl$k vn$k bn$k rk_ptat_stage_x"] $line]
        foreach g {t l n} {
            lappend lines "V$g$k v$g$k 0 dc $vdd ac 0" "B$g$k b$g$k 0 I = $law" \
                "Xd$g$k b$g$k b$g$k v$g$k v$g$k sky130_fd_pr__pfet_01v8_lvt w=$tail_w l=$tail_l"
            lappend groups $g$k
        }
    }
    if {[regexp {^Xs(\d)cascode vdd } $line -> k]} {
        lappend lines "Vf$k vf$k 0 dc $vdd ac 0"
        lappend groups f$k
        set line [string map [list "Xs${k}cascode vdd" "Xs${k}cascode vf$k"] $line]
    }
    lappend lines $line
}
lappend lines .control "set num_threads=1" "optran 1 1 1 1u 1m 0" op "print v(vref) v(half)"
foreach g $groups {
    lappend lines "alter v$g acmag=1" "ac lin 1 1 1" "let s_$g = 1000*real(v(vref))" "echo share $g \$&s_$g" "alter v$g acmag=0"
}
lappend lines .endc .end
set folder [file join $here .. .. build studies chain_line copies]
file mkdir $folder
kitmode::spiceinit $folder sky130A {"set num_threads=1"}
set name ${corner}_${temp}_[string map {. p} $vdd]_${tail_l}_$tail_w
set handle [open [file join $folder $name.sp] w]
puts $handle [join $lines \n]
close $handle
exec sh -c "cd [list $folder] && ngspice -b $name.sp > $name.log 2>&1"
set handle [open [file join $folder $name.log]]
set text [read $handle]
close $handle
puts "$corner, $temp degC, $vdd V, tail $tail_w/$tail_l um (t tail, l load, n nulling copy, f follower; mV/V):"
puts [join [regexp -all -line -inline {^share \S+ \S+} $text] \n]
