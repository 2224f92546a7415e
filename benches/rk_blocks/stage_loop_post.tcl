#!/usr/bin/env tclsh
# Figures of the stage loop bench: DC loop gain, crossover, phase and gain margin of each stage

if {[catch {
    source [file join [file dirname [info script]] .. .. tools loop.tcl]
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "stage_loop_post: SIGNOFF_DIR is not set"
    }
    if {![info exists ::env(SIGNOFF_PROCESS)] || $::env(SIGNOFF_PROCESS) eq ""} {
        error "stage_loop_post: SIGNOFF_PROCESS is not set"
    }
    if {$::env(SIGNOFF_PROCESS) ni {tt ss ff sf fs}} {
        error "stage_loop_post: SIGNOFF_PROCESS \"$::env(SIGNOFF_PROCESS)\" is not one of tt ss ff sf fs"
    }
    set run $::env(SIGNOFF_DIR)

    # margins of each stage
    set stages {}
    set report {}
    foreach k {1 2 3 4} {
        set vpath [file join $run loop${k}_v.txt]
        set ipath [file join $run loop${k}_i.txt]
        set response [loop::response $vpath $ipath]
        if {[catch {loop::margins $response} margins]} {
            error "stage_loop_post: stage $k ($vpath, $ipath): $margins"
        }
        lappend stages $margins
        lappend report stage${k}_dc_db [dict get $margins dc_db] \
            stage${k}_fc_khz [expr {[dict get $margins fc_hz] / 1e3}] \
            stage${k}_pm_deg [dict get $margins pm_deg] \
            stage${k}_gm_db [dict get $margins gm_db]
    }

    # worst stage
    set least [loop::least $stages]
    lappend report dc_db [dict get $least dc_db] \
        fc_khz [expr {[dict get $least fc_hz] / 1e3}] \
        pm_deg [dict get $least pm_deg] \
        gm_db [dict get $least gm_db]
} message]} {
    puts stderr $message
    exit 1
}

foreach {name value} $report {
    puts [format "%s = %.6g" $name $value]
}
