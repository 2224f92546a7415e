#!/usr/bin/env tclsh
# Vref's rejection of VDD at 0.1 Hz and 1 kHz (AC, the closed chain, core and averaging ideal) on
# the stage-loop sizing with changes.
# usage: tclsh studies/chain_line/psrr.tcl NAME "CORNERS" "TEMPS" "VDDS" [KEY=VALUE ...]
# keys: tail_l, tail_w (um), cascode (0 or 1: the follower's native cascode), current (A a bias
# unit at 27 degC), pair_l (um), replica (none, one or half: a bias diode in each stage whose
# drain sits one pfet Vgs above the stage's input, through a pair unit or a half-width one)
set here [file dirname [file normalize [info script]]]
source [file join $here .. .. benches rk_blocks decks.tcl]
source [file join $here .. .. tools kitmode.tcl]
source [file join $here stage_loop_sizes.tcl]
lassign $argv name corners temps vdds
set options [dict create tail_l 4 tail_w 4 cascode 0 current "" pair_l "" replica none]
foreach pair [lrange $argv 4 end] {
    lassign [split $pair =] key value
    if {![dict exists $options $key]} {
        puts stderr "psrr: unknown key $key"
        exit 1
    }
    dict set options $key $value
}
dict set sizes stage tail l [dict get $options tail_l]
dict set sizes stage tail w [dict get $options tail_w]
if {[dict get $options cascode]} {
    dict set sizes addsub cascode {model nfet_03v3_nvt w 4 l 0.6}
}
if {[dict get $options current] ne ""} {
    dict set sizes bias current [dict get $options current]
}
if {[dict get $options pair_l] ne ""} {
    dict set sizes stage pair l [dict get $options pair_l]
}

# the stage, with a replica bias diode of its own where asked
set stage [circuit::stage rk_ptat_stage_x [dict get $sizes stage]]
set replica [dict get $options replica]
if {$replica ne "none"} {
    set tw [dict get $options tail_w]
    set tl [dict get $options tail_l]
    set lines {}
    foreach line [split $stage \n] {
        if {[string match ".subckt*" $line]} {
            lappend lines $line "Xdref r bk vdd vdd sky130_fd_pr__pfet_01v8_lvt w=$tw l=$tl"
            lappend lines "Xmx1 bk in r r sky130_fd_pr__pfet_01v8_lvt w=[expr {$replica eq "half" ? 2 : 4}] l=4"
            lappend lines "Bref bk vss I = [dict get $sizes bias current]*pwr((temper+273.15)/300.15, 2)"
            continue
        }
        lappend lines [string map {" bias vdd vdd " " bk vdd vdd "} $line]
    }
    set stage [join $lines \n]
}

set folder [file join $here .. .. build studies chain_line psrr_$name]
file delete -force $folder
file mkdir $folder
kitmode::spiceinit $folder sky130A {"set num_threads=1"}
set runs {}
foreach corner $corners {
    foreach temp $temps {
        foreach vdd $vdds {
            set run ${corner}_${temp}_[string map {. p} $vdd]
            set lines [list "chain psrr $run" ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $corner"]
            lappend lines $stage ".temp $temp" ".options gmin=1e-14 reltol=1e-4 abstol=1e-15" "Vdd vdd 0 dc $vdd ac 1"
            lappend lines {*}[decks::chain rk_ptat_stage_x $sizes 0]
            lappend lines .control "set num_threads=1" "optran 1 1 1 1u 1m 0" op "print v(vref) v(half)" \
                "ac dec 10 0.01 1e6" "let r = db(1/mag(v(vref)))" "meas ac dc_db find r at=0.01" \
                "meas ac k1_db find r at=1e3" .endc .end
            set handle [open [file join $folder $run.sp] w]
            puts $handle [join $lines \n]
            close $handle
            lappend runs $run
        }
    }
}
set workers [expr {[info exists ::env(WORKERS)] ? $::env(WORKERS) : 4}]
# a run that fails is printed as failed below, so the exit status of the set is not kept
exec sh -c "cd [list $folder] && printf '%s\\n' $runs | xargs -P $workers -I @ sh -c 'ngspice -b @.sp > @.log 2>&1; true'"
set rows {}
foreach run $runs {
    set handle [open [file join $folder $run.log]]
    set text [read $handle]
    close $handle
    set figures {}
    foreach key {v(vref) v(half) dc_db k1_db} {
        if {[regexp -line "^[string map {( \\( ) \\)} $key]\\s*=\\s*(\\S+)" $text -> value]} {
            lappend figures [format %.4g $value]
        } else {
            lappend figures failed
        }
    }
    lappend rows [list $run {*}$figures]
}
puts "run  vref  half  dc_db  1k_db (least dc_db first)"
foreach row [lsort -index 3 -real [lmap row $rows {expr {[lindex $row 3] eq "failed" ? [lreplace $row 3 3 -999] : $row}}]] {
    puts [join $row "  "]
}
