#!/usr/bin/env tclsh
# The stage_loop, chain_loop and chain_step benches and their twins on the laid-out primitives
# at the crossings: ss cold and ff hot at 1.1 V, each with the MIM cap at its low and high
# corner. ngspice runs in the kit's mode, as rk_blocks does. The twins take the primitives'
# netlists that `signoff extract signoff/rk_blocks.toml CELL` writes to build/extracted.

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
source [file join $root tools loop.tcl]
source [file join $root tools kitmode.tcl]

if {![info exists ::env(PDK_ROOT)]} {
    puts stderr "crossings: PDK_ROOT is not set"
    exit 1
}
set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined]
if {![file isdirectory $kit]} {
    puts stderr "crossings: no kit at $kit"
    exit 1
}

# one .spiceinit for every run, found through SPICE_USERINIT_DIR
set folder [file join $root build studies stage_loop crossings]
set extra {"set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10"}
if {[catch {kitmode::spiceinit $folder sky130A $extra} message]} {
    puts stderr "crossings: $message"
    exit 1
}

proc header {fet cap} {
    global kit
    set lines {}
    foreach parameter {MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1} {
        lappend lines ".param $parameter"
    }
    foreach file [list parameters_fet_$fet parameters_res_nom parameters_cap_$cap models_global \
            models_fet models_bjt models_diodes models_resistors models_capacitors] {
        lappend lines ".include [file join $kit continuous $file.spice]"
    }
    return [join $lines \n]
}

proc deck {bench fet cap temp vdd} {
    global root
    set handle [open [file join $root benches rk_blocks $bench.spice]]
    set text [read $handle]
    close $handle
    set text [regsub -line {^\.lib .*$} $text "[header $fet $cap]\n.temp $temp\n.param vdd=$vdd\n.option seed=1"]
    if {![string match *_laid $bench]} {
        return [string map [list ".include cells/" ".include $root/cells/"] $text]
    }
    foreach {line cell} [regexp -all -inline -line {^\.include cells/(\S+)\.spice$} $text] {
        set extracted [file join $root build extracted $cell.spice]
        if {![file isfile $extracted]} {
            error "no extracted netlist $extracted (run signoff extract signoff/rk_blocks.toml $cell)"
        }
        set text [string map [list ".include cells/$cell.spice" ".include $extracted"] $text]
    }
    return $text
}

set results {}
foreach {fet temp} {ss -40 ff 125} {
    foreach cap {low high} {
        foreach bench {stage_loop chain_loop chain_step chain_loop_laid chain_step_laid} {
            set name ${bench}_${fet}_${temp}_cap_$cap
            set run [file join $folder $name]
            file mkdir $run
            if {[catch {deck $bench $fet $cap $temp 1.1} text]} {
                puts stderr "crossings: $text"
                exit 1
            }
            set handle [open [file join $run run.sp] w]
            puts $handle $text
            close $handle
            if {[catch {exec env SPICE_USERINIT_DIR=$folder sh -c "cd [list $run] && ngspice -b run.sp" 2>@1} log]} {
                puts stderr "crossings: $name failed"
                exit 1
            }
            if {[string match *_loop* $bench]} {
                set stages {}
                for {set k 1} {$k <= 4} {incr k} {
                    lappend stages [loop::margins [loop::response [file join $run loop${k}_v.txt] [file join $run loop${k}_i.txt]]]
                }
                set least [loop::least $stages]
                set line [format "least phase margin %.1f deg (stage %d), least gain margin %.1f dB" \
                    [dict get $least pm_deg] [dict get $least pm_deg_stage] [dict get $least gm_db]]
            } else {
                if {![regexp -line {^ripple_mv = (\S+)} $log -> ripple] || ![regexp -line {^error_mv = (\S+)} $log -> error]} {
                    puts stderr "crossings: $name printed no figures"
                    exit 1
                }
                set line [format "ripple %.3g mV, error %.3g mV" $ripple $error]
            }
            puts "$fet, $temp degC, 1.1 V, MIM $cap, $bench: $line"
        }
    }
}
