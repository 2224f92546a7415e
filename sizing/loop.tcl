# The stage loop screen: every stage's least phase and gain margin on the chain's loop deck

source [file join [file dirname [info script]] lib chain.tcl]
source [file join [file dirname [info script]] .. benches rk_blocks decks.tcl]
source [file join [file dirname [info script]] .. tools loop.tcl]

namespace eval sizing {
    variable loop_temps {-40 125}
    variable loop_supplies {1.1 1.3}
    variable pm_limit 45.0
}

# The bench's own options: the sizing preamble's gminsteps=100 sends the open chain's op at fs,
# -40 degC onto the transient op, which finds a dead stage
proc sizing::loop_deck {title sizes kit corner vdd temp prefix} {
    sizing::check_corners $kit [list $corner]
    set text "* $title\n.options seed=1 gmin=1e-14 reltol=1e-4\n.lib [sizing::kit_library $kit] $corner\n"
    append text ".temp $temp\nVdd vdd 0 $vdd\n"
    append text [circuit::stage rk_ptat_stage_study [circuit::require $sizes stage]] \n
    append text [join [decks::stage_loop rk_ptat_stage_study $sizes] \n] \n
    append text [join [decks::stage_loop_control $prefix] \n] \n.end\n
    return $text
}

# Least margins of the four stages in one run's files
proc sizing::loop_figures {folder prefix} {
    set stages {}
    for {set index 1} {$index <= $decks::stages} {incr index} {
        set stem [file join $folder ${prefix}loop$index]
        lappend stages [loop::margins [loop::response ${stem}_v.txt ${stem}_i.txt]]
    }
    return [loop::least $stages]
}

# Runs every candidate at each corner, temperature end and supply. Returns name -> the least
# phase margin, the least gain margin, and where each falls.
proc sizing::loop_screen {folder kit corners candidates} {
    variable loop_temps
    variable loop_supplies
    set jobs {}
    set plans {}
    foreach sizes $candidates {
        set name [candidate_name $sizes]
        foreach corner $corners {
            foreach vdd $loop_supplies {
                foreach temp $loop_temps {
                    set deck ${name}_${corner}_[string map {. p - m} "${vdd}_$temp"]
                    dict set jobs $deck [loop_deck "stage loop of $name at $corner, $vdd V, $temp degC" \
                        $sizes $kit $corner $vdd $temp ${deck}_]
                    dict set plans $deck [list $name $corner $vdd $temp]
                }
            }
        }
    }
    sizing::run_decks $folder $jobs
    set result {}
    dict for {deck plan} $plans {
        lassign $plan name corner vdd temp
        set where [list $corner $vdd $temp]

        # A stage whose loop gain never crosses unity fails the screen; it is not a pass
        if {[catch {loop_figures $folder ${deck}_} least]} {
            dict lappend result $name failed [list {*}$where $least]
            continue
        }
        foreach {key figure} {pm pm_deg gm gm_db} {
            set value [dict get $least $figure]
            if {![dict exists $result $name $key] || $value < [lindex [dict get $result $name $key] 0]} {
                dict set result $name $key [list $value {*}$where [dict get $least ${figure}_stage]]
            }
        }
        dict set result $name runs $where $least
    }
    return $result
}

# Candidates whose least phase margin holds the limit
proc sizing::loop_passing {entries margins} {
    variable pm_limit
    set passing {}
    foreach entry $entries {
        set name [dict get $entry name]
        if {[dict exists $margins $name failed]} continue
        if {![dict exists $margins $name pm]} {
            error "sizing: no stage loop margin for $name"
        }
        if {[lindex [dict get $margins $name pm] 0] >= $pm_limit} {
            lappend passing $entry
        }
    }
    return $passing
}

# One candidate's worst stage loop in words
proc sizing::loop_summary {name margins} {
    if {[dict exists $margins $name failed]} {
        return "$name: no unity crossing at [join [lrange [lindex [dict get $margins $name failed] 0] 0 2] {, }]"
    }
    set pm [dict get $margins $name pm]
    return "$name [format %.1f [lindex $pm 0]] deg ([lrange $pm 1 end])"
}

# The least drifting at tt, ss and ff, unless another within 5 ppm/K drifts less at sf and fs
proc sizing::prefer_skewed {entries skewed} {
    set best [fit::best $entries worst_drift name]
    set near {}
    foreach entry $entries {
        set name [dict get $entry name]
        if {[dict get $entry worst_drift] <= [dict get $best worst_drift] + 5.0} {
            if {![dict exists $skewed $name]} {
                error "sizing: no sf and fs drift for $name"
            }
            lappend near [dict merge $entry [dict create skewed_drift [dict get $skewed $name]]]
        }
    }
    return [fit::best $near skewed_drift name]
}

proc sizing::loop_section {result} {
    variable pm_limit
    set best [dict get $result best]
    set name [dict get $best name]
    set margins [dict get $result margins]
    set sizes [dict get $result sizes]
    set lines {}
    lappend lines "## Stage loop"
    lappend lines ""
    lappend lines "Each stage is run again at its level in the chain (Vref held at $decks::fixed_vref V, the\
        benches' value for tt, 27 °C), with its loop opened at FB by a Middlebrook probe (two AC runs) and its real load: the subtract follower where one follows and\
        the next stage with its own loop closed (deck text from `benches/rk_blocks/decks.tcl`, the same\
        as the `stage_loop` bench). The Miller cap is [dict get $sizes stage miller c] pF in series with\
        [dict get $sizes stage nulling units] nfet_01v8_lvt of [dict get $sizes stage nulling w]/[dict get $sizes stage nulling l] um,\
        whose gate sits one replica Vgs above a copy of DA's level, fed by a\
        pfet_01v8_lvt of [dict get $sizes stage nulling source_w]/[dict get $sizes stage nulling source_l] um from the bias line.\
        The fit drops a candidate whose least phase margin over the four stages falls under\
        [format %g $pm_limit] degrees at tt, ss, ff, sf or fs, -40 or 125 °C, 1.1 or 1.3 V, and where two\
        candidates lie within 5 ppm/K of each other at tt, ss and ff it takes the one that drifts less at\
        sf and fs."
    lappend lines ""
    lappend lines "| candidate | least phase margin (deg) | where (corner, V, °C, stage) | least gain margin (dB) | where | worst drift at sf and fs (ppm/K) |"
    lappend lines "|---|---|---|---|---|---|"
    foreach candidate [lsort [dict keys $margins]] {
        if {[dict exists $margins $candidate failed]} {
            set first [lindex [dict get $margins $candidate failed] 0]
            lappend lines "| $candidate | no unity crossing | [join [lrange $first 0 2] {, }] | | | dropped |"
            continue
        }
        set pm [dict get $margins $candidate pm]
        set gm [dict get $margins $candidate gm]
        set skewed [expr {[dict exists $result skewed $candidate] ? [format %.1f [dict get $result skewed $candidate]] : "not run (under the limit)"}]
        lappend lines "| $candidate | [format %.1f [lindex $pm 0]] | [join [lrange $pm 1 end] {, }] | [format %.1f [lindex $gm 0]] | [join [lrange $gm 1 end] {, }] | $skewed |"
    }
    lappend lines ""
    lappend lines "The chosen chain, $name, at each point (least over the four stages):"
    lappend lines ""
    lappend lines "| corner | VDD (V) | temperature (°C) | phase margin (deg) | gain margin (dB) | crossover (kHz) | DC loop gain (dB) |"
    lappend lines "|---|---|---|---|---|---|---|"
    dict for {where least} [dict get $margins $name runs] {
        lassign $where corner vdd temp
        lappend lines "| $corner | $vdd | $temp | [format %.1f [dict get $least pm_deg]] (stage [dict get $least pm_deg_stage]) | [format %.1f [dict get $least gm_db]] (stage [dict get $least gm_db_stage]) | [format %.0f [expr {[dict get $least fc_hz] / 1e3}]] | [format %.1f [dict get $least dc_db]] |"
    }
    lappend lines ""
    lappend lines "Drift of the chosen chain at the skewed corners, which the specification's drift row does not bind:"
    lappend lines ""
    lappend lines "| VDD | drift sf (ppm/K) | drift fs (ppm/K) |"
    lappend lines "|---|---|---|"
    foreach row [dict get $result skewed_best] {
        lassign $row vdd sf fs
        lappend lines "| $vdd V | [format %.1f $sf] | [format %.1f $fs] |"
    }
    lappend lines ""
    lappend lines "Made by `tclsh sizing/run.tcl` (decks `build/sizing/chain/loop/*.sp`). The compensations tried\
        before this one, with their margins and their recovery after a supply ramp, are in\
        `studies/stage_loop/attempts.md`. Not run here: the large-step benches (`stage_step`,\
        `chain_step`), which run in signoff on the schematic, and mismatch."
    return [join $lines \n]
}
