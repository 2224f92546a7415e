# N K, s and the subtraction points, fitted by the box method on the simulated chain

source [file join [file dirname [info script]] lib chain.tcl]
source [file join [file dirname [info script]] design.tcl]
source [file join [file dirname [info script]] loop.tcl]
source [file join [file dirname [info script]] supply.tcl]

namespace eval sizing {
    variable vref_window {0.54 0.66}
    variable drift_limit 150.0
    variable headroom_corners {tt ss ff sf fs}
    variable screen_count 12
}

# Every way of taking s = 1, 2 or 3 subtractions out between four stages
proc sizing::placements {} {
    return {{1} {2} {3} {1 2} {1 3} {2 3} {1 2 3}}
}

proc sizing::candidate_name {sizes} {
    return [format "n%02d_k%d_l%g_after%s" [dict get $sizes stage pair mb] \
        [dict get $sizes stage mirror a] [dict get $sizes stage pair l] \
        [join [dict get $sizes chain subtract_after] -]]
}

# Runs every candidate (a sizes dict) at each corner at VDD; returns name -> corner -> evaluation
proc sizing::chain_runs {folder kit corners vdd candidates} {
    set jobs {}
    set plans {}
    foreach sizes $candidates {
        set name [candidate_name $sizes]
        set after [dict get $sizes chain subtract_after]
        foreach corner $corners {
            set deck ${name}_${corner}_[string map {. p} $vdd]
            dict set jobs $deck [chain::deck "chain $name at $corner, VDD $vdd V" $sizes $after \
                $kit $corner $vdd $deck.data]
            dict set plans $deck [list $name $corner $after $sizes]
        }
    }
    sizing::run_decks $folder $jobs
    set results {}
    dict for {deck plan} $plans {
        lassign $plan name corner after sizes
        set table [chain::read_sweep [file join $folder $deck.data] $sizes]
        set evaluation [chain::evaluate $table $vdd $after $sizes]
        dict set evaluation data [file join $folder $deck.data]
        dict set results $name $corner $evaluation
    }
    return $results
}

# Worst-corner drift, and whether Vref at 27 °C and every margin hold at every corner
proc sizing::judge {sizes evaluations corners} {
    variable vref_window
    set worst 0.0
    set feasible 1
    set least_margin {}
    set vrefs {}
    foreach corner $corners {
        set evaluation [dict get $evaluations $corner]
        dict set vrefs $corner [dict get $evaluation vref_27]
        set worst [expr {max($worst, [dict get $evaluation drift])}]
        set vref [dict get $evaluation vref_27]
        if {$vref < [lindex $vref_window 0] || $vref > [lindex $vref_window 1]} {
            set feasible 0
        }
        set margin [dict get $evaluation margin]
        if {$least_margin eq "" || $margin < $least_margin} {
            set least_margin $margin
        }
    }
    if {$least_margin < 0} {
        set feasible 0
    }
    return [dict create name [candidate_name $sizes] n [dict get $sizes stage pair mb] \
        k [dict get $sizes stage mirror a] length [dict get $sizes stage pair l] \
        after [dict get $sizes chain subtract_after] worst_drift $worst \
        feasible $feasible least_margin $least_margin vrefs $vrefs sizes $sizes]
}

# With HOLD ({N K pair_length after}) the scan is left out and that one candidate goes through
# the screens
proc sizing::chain_step {out kit corners {hold {}}} {
    global design
    variable drift_limit
    variable headroom_corners
    variable screen_count
    sizing::check_corners $kit $corners
    sizing::check_corners $kit $headroom_corners
    foreach corner $corners {
        if {$corner ni $headroom_corners} {
            error "sizing: the chain is fitted at corners of [join $headroom_corners {, }] only, not $corner"
        }
    }
    set folder [sizing::step_folder $out chain]

    # N at K = 3 over every placement, then K = 2, 3 and 4 at both pair lengths where s = 2
    set candidates {}
    if {[llength $hold]} {
        lassign $hold n k length after
        foreach {what value} [list N $n K $k] {
            if {![string is integer -strict $value] || $value < 1} {
                error "sizing: the held $what \"$value\" is not a whole number of at least 1"
            }
        }
        if {$length ni {2 4} || $after ni [placements]} {
            error "sizing: the held candidate \"$hold\" has no pair length of 2 or 4 um or no placement of [placements]"
        }
        lappend candidates [candidate_sizes $design $n $k $after $length]
    }
    foreach after [expr {[llength $hold] ? {} : [placements]}] {
        if {[llength $after] == 2} continue
        for {set n 6} {$n <= 22} {incr n} {
            lappend candidates [candidate_sizes $design $n 3 $after 4]
        }
    }
    foreach after [expr {[llength $hold] ? {} : [placements]}] {
        if {[llength $after] != 2} continue
        # the shorter pair unit has less offset per unit, so its N runs further
        foreach length {4 2} {
            set more [expr {$length == 2 ? 1 : 0}]
            for {set n 6} {$n <= 22 + 8 * $more} {incr n} {
                lappend candidates [candidate_sizes $design $n 3 $after $length]
            }
            for {set n 10} {$n <= 34 + 16 * $more} {incr n 2} {
                lappend candidates [candidate_sizes $design $n 2 $after $length]
            }
            for {set n 5} {$n <= 16 + 4 * $more} {incr n} {
                lappend candidates [candidate_sizes $design $n 4 $after $length]
            }
        }
    }
    set results [chain_runs [file join $folder scan] $kit $corners 1.2 $candidates]
    set judged [lmap sizes $candidates {judge $sizes [dict get $results [candidate_name $sizes]] $corners}]

    # the least drifting candidates at both supply ends and five corners; the least drifting
    # of those that keep every margin is chosen
    set feasible [lmap entry $judged {expr {[dict get $entry feasible] ? $entry : [continue]}}]
    if {![llength $feasible]} {
        error "sizing: no candidate holds Vref at 27 °C in its window with every margin positive"
    }
    set ranked [lmap pair [lsort -real -index 1 [lmap entry $feasible {list $entry [dict get $entry worst_drift]}]] {
        lindex $pair 0
    }]

    # The screens run in batches of screen_count in order of drift, until a batch holds a
    # candidate that keeps every margin at five corners and both supplies, Vref's line (section
    # "Supply rejection"), and 45 degrees in every stage loop
    set headroom {}
    set screen_runs {}
    set supply_figures {}
    set margins {}
    set stable {}
    set misses {}
    for {set first 0} {![llength $stable]} {incr first $screen_count} {
        set batch [lrange $ranked $first [expr {$first + $screen_count - 1}]]
        if {![llength $batch]} {
            error "sizing: none of the [llength $ranked] candidates that hold Vref's window passes the\
                screens: [join $misses {; }]"
        }
        set screened [lmap entry $batch {dict get $entry sizes}]
        set tag [expr {$first / $screen_count + 1}]
        foreach vdd {1.1 1.3} {
            set runs [chain_runs [file join $folder screen$tag] $kit $headroom_corners $vdd $screened]
            dict set screen_runs $vdd [dict merge [expr {[dict exists $screen_runs $vdd] ? [dict get $screen_runs $vdd] : {}}] $runs]
            dict for {name by_corner} $runs {
                dict for {corner evaluation} $by_corner {
                    set margin [dict get $evaluation margin]
                    if {![dict exists $headroom $name] || $margin < [lindex [dict get $headroom $name] 0]} {
                        dict set headroom $name [list $margin [dict get $evaluation margin_device] $corner $vdd \
                            [dict get $evaluation margin_temp]]
                    }
                }
            }
        }
        set passing {}
        foreach entry $batch {
            set name [dict get $entry name]
            if {[lindex [dict get $headroom $name] 0] >= 0} {
                lappend passing $entry
            } else {
                set worst [dict get $headroom $name]
                lappend misses "$name [format %.0f [expr {1000 * [lindex $worst 0]}]] mV ([lrange $worst 1 end])"
            }
        }

        # Vref's line from 1.1 to 1.3 V and its DC rejection at both ends, at every corner and at
        # -40, 27 and 125 degC
        set runs [dict create 1.1 [dict get $screen_runs 1.1] 1.3 [dict get $screen_runs 1.3]]
        set runs [supply_runs [file join $folder supply$tag] $kit $headroom_corners $screened $runs]
        foreach entry $batch {
            set name [dict get $entry name]
            dict set supply_figures $name [supply_figures $runs $name $headroom_corners]
        }
        set quiet [supply_passing $passing $supply_figures]
        foreach entry $passing {
            if {$entry ni $quiet} {
                lappend misses [supply_summary [dict get $entry name] $supply_figures]
            }
        }
        if {![llength $quiet]} continue

        # the stage loop at every corner, temperature end and supply
        set margins [dict merge $margins [loop_screen [file join $folder loop$tag] $kit $headroom_corners \
            [lmap entry $quiet {dict get $entry sizes}]]]
        set stable [loop_passing $quiet $margins]
        foreach entry $quiet {
            if {$entry ni $stable} {
                lappend misses [loop_summary [dict get $entry name] $margins]
            }
        }
    }

    # among those that pass, the least drifting, or one within 5 ppm/K that drifts less at sf and fs
    set skewed {}
    foreach entry $stable {
        set name [dict get $entry name]
        set worst 0.0
        foreach vdd {1.1 1.3} {
            foreach corner {sf fs} {
                set worst [expr {max($worst, [dict get $screen_runs $vdd $name $corner drift])}]
            }
        }
        dict set skewed $name $worst
    }
    set best [prefer_skewed $stable $skewed]
    set sizes [dict get $best sizes]
    set after [dict get $best after]

    # the chosen sizes at every supply (the screen ran them at 1.1 and 1.3 V), and at the edges
    # of the bias law's band
    set supply_runs {}
    foreach vdd {1.1 1.3} {
        foreach corner $corners {
            dict set supply_runs $vdd $corner [dict get $screen_runs $vdd [dict get $best name] $corner]
        }
    }
    dict set supply_runs 1.2 [dict get $results [dict get $best name]]
    set law_runs {}
    foreach law {1.85 2.15} {
        set shifted $sizes
        dict set shifted bias law $law
        dict set shifted pnp law $law
        dict set law_runs $law [dict get [chain_runs [file join $folder law[string map {. p} $law]] \
            $kit $corners 1.2 [list $shifted]] [dict get $best name]]
    }

    # raw Vref sweeps of the chosen sizes for the re-check
    set csv {}
    foreach corner $corners {
        set data [dict get $supply_runs 1.2 $corner data]
        set table [sizing::table $data {temp-sweep v(vref)}]
        set path [file join $folder vref_$corner.csv]
        dict set csv $corner [sizing::write_sweep $path vref_v [dict get $table temp-sweep] \
            [dict get $table v(vref)]]
    }

    set skewed_best [lmap vdd {1.1 1.3} {
        list $vdd [dict get $screen_runs $vdd [dict get $best name] sf drift] \
            [dict get $screen_runs $vdd [dict get $best name] fs drift]
    }]
    set result [dict create best $best sizes $sizes supply $supply_runs law $law_runs \
        judged $judged csv $csv screen $headroom margins $margins skewed $skewed \
        skewed_best $skewed_best supply_figures $supply_figures]
    dict set result hold $hold
    return [dict create result $result section [chain_section $result $corners] \
        loop_section [loop_section $result]]
}

proc sizing::chain_section {result corners} {
    variable drift_limit
    variable screen_count
    set best [dict get $result best]
    set name [dict get $best name]
    set lines {}
    lappend lines "## N K, s and the subtraction points"
    lappend lines ""
    lappend lines "Four equal stages and the add/subtract path run at schematic level from kit devices, one\
        instance a unit, against one PNP unit. The core and the averaging are ideal: the PNP and the\
        stage bias carry (T/300.15 K)^2 from ideal sources, and Vref = (VCTAT + VPTAT)/2 is a B source,\
        so these figures are the chain's own. Every add/subtract device has its body on its source.\
        All four stages share one N K. The fit runs at 1.2 V. It scans N from 6 to 22 at K = 3 with\
        4/4 um pair units for s = 1 and 3, and for s = 2 it scans K = 2 (N 10 to 34), 3 (N 6 to 22)\
        and 4 (N 5 to 16) with pair units of 4/4 um and K = 2 (N 10 to 50), 3 (N 6 to 30) and 4\
        (N 5 to 20) with 4/2 um, in each of the three placements. A candidate stays when its Vref at\
        27 °C lies in 0.54 to 0.66 V at tt, ss and ff and its saturated devices all keep 3 kT/q\
        there. Those then run in batches of $screen_count, least worst-corner box drift first, at tt,\
        ss, ff, sf and fs at 1.1, 1.105, 1.11, 1.29, 1.295 and 1.3 V, until a batch holds one whose\
        margins all hold there, whose line holds the chain's 4 mV/V (section \"Supply rejection\")\
        and whose stages all keep 45 degrees of phase margin (section \"Stage loop\"). Of those, the least drifting is chosen, or one within 5 ppm/K of it that drifts less\
        at sf and fs."
    if {[llength [dict get $result hold]]} {
        lassign [dict get $result hold] n k length after
        lappend lines ""
        lappend lines "This run did not scan. It held N = $n, K = $k, 4/$length um pair units and the\
            subtractions after stage [join $after { and }], and put that one candidate through the screens,\
            so the tables below hold it alone. In the kit's simulator mode every point of a DC sweep is a\
            fresh operating point, and some scanned candidates (N = 6 to 9 at K = 3 with one subtraction)\
            ran for more than eight minutes on a single point's transient op (then 20 ms long, now 2 ms),\
            so the scan of about 1,100 decks was not rerun. The held candidate is the one that the scan\
            chose in ngspice's own mode (commit 7f68989)."
    }
    lappend lines ""
    lappend lines "| placement (after stage) | s | best N, K, pair L (um) | worst drift (ppm/K) | Vref at 27 °C, [join $corners { / }] (V) | least margin at 1.2 V (mV) | holds the window and margins |"
    lappend lines "|---|---|---|---|---|---|---|"
    foreach after [placements] {
        set entries [lmap entry [dict get $result judged] {
            expr {[dict get $entry after] eq $after ? $entry : [continue]}
        }]
        if {![llength $entries]} continue
        set ok [lmap entry $entries {expr {[dict get $entry feasible] ? $entry : [continue]}}]
        set pool [expr {[llength $ok] ? $ok : $entries}]
        set pick [fit::best $pool worst_drift name]
        lappend lines "| [join $after {, }] | [llength $after] | [dict get $pick n], [dict get $pick k], [dict get $pick length] | [format %.1f [dict get $pick worst_drift]] | [join [lmap corner $corners {format %.3f [dict get $pick vrefs $corner]}] { / }] | [format %.0f [expr {1000 * [dict get $pick least_margin]}]] | [expr {[llength $ok] ? "yes" : "no"}] |"
    }
    lappend lines ""
    lappend lines "The [dict size [dict get $result screen]] screened at both supplies and five corners (names give N, K, the\
        pair unit's L and the placement):"
    lappend lines ""
    lappend lines "| candidate | worst drift at 1.2 V (ppm/K) | least margin (mV) | where | worst line (mV/V) | least DC rejection (dB) |"
    lappend lines "|---|---|---|---|---|---|"
    set drifts {}
    foreach entry [dict get $result judged] {
        dict set drifts [dict get $entry name] [dict get $entry worst_drift]
    }
    foreach name [lsort -command [list apply {{drifts a b} {
            expr {[dict get $drifts $a] < [dict get $drifts $b] ? -1 : [dict get $drifts $a] > [dict get $drifts $b] ? 1 : [string compare $a $b]}
        }} $drifts] [dict keys [dict get $result screen]]] {
        lassign [dict get $result screen $name] margin device corner vdd temp
        lassign [dict get $result supply_figures $name line] line lcorner ltemp
        lassign [dict get $result supply_figures $name rejection] rejection rcorner rtemp rvdd
        lappend lines "| $name | [format %.1f [dict get $drifts $name]] | [format %.0f [expr {1000 * $margin}]] | $device, $corner, $vdd V, $temp °C | [format %.2f [expr {abs($line)}]] ($lcorner, $ltemp °C) | [format %.1f $rejection] ($rcorner, $rtemp °C, $rvdd V) |"
    }
    lappend lines ""
    set n [dict get $best n]
    set k [dict get $best k]
    lappend lines "The chosen chain is N = $n (side B has $n units of side A's one, 4/[dict get $best length] um\
        each), K = $k:1 and N K = [expr {$n * $k}], with s = [llength [dict get $best after]] subtractions after stage\
        [join [dict get $best after] { and }]. Its drift at each supply:"
    lappend lines ""
    lappend lines "| VDD | [join [lmap c $corners {set c "drift $c (ppm/K)"}] { | }] | [join [lmap c $corners {set c "Vref at 27 °C, $c (V)"}] { | }] |"
    lappend lines "|---|[string repeat ---| [expr {2 * [llength $corners]}]]"
    foreach vdd {1.1 1.2 1.3} {
        set runs [dict get $result supply $vdd]
        lappend lines "| $vdd V | [join [lmap c $corners {format %.1f [dict get $runs $c drift]}] { | }] | [join [lmap c $corners {format %.4f [dict get $runs $c vref_27]}] { | }] |"
    }
    lappend lines ""
    lappend lines "Each stage's offset at 27 °C and its end-to-end slope, tt, 1.2 V:"
    lappend lines ""
    lappend lines "| stage | offset at 27 °C (V) | slope (mV/K) | bow (mV) |"
    lappend lines "|---|---|---|---|"
    set tt [dict get $result supply 1.2 [lindex $corners 0]]
    for {set index 1} {$index <= 4} {incr index} {
        set line [dict get $tt offset$index]
        lappend lines "| $index | [format %.4f [dict get $tt offset${index}_27]] | [format %.3f [expr {1000 * [dict get $line slope]}]] | [format %.2f [expr {1000 * [dict get $line bow]}]] |"
    }
    lappend lines ""
    lappend lines "The bias law sets the slope of every offset, so the core must hold it (a T^2 law is the\
        chain's target). At the edges of a band of 0.15 either side, with the PNP on the same law:"
    lappend lines ""
    lappend lines "| law | [join [lmap c $corners {set c "drift $c (ppm/K)"}] { | }] |"
    lappend lines "|---|[string repeat ---| [llength $corners]]"
    foreach law {1.85 2.15} {
        set runs [dict get $result law $law]
        lappend lines "| T^$law | [join [lmap c $corners {format %.1f [dict get $runs $c drift]}] { | }] |"
    }
    lappend lines ""
    lappend lines "Made by `tclsh sizing/run.tcl` (decks `build/sizing/chain/scan/*.sp`, `screen/*.sp`\
        and `law*/*.sp`). The drift at sf and fs is in section \"Stage loop\" (the specification's\
        drift row names tt, ss and ff). Not run here: mismatch, a real core, real averaging OTAs and\
        the buffer."
    return [join $lines \n]
}

# command line
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set options [sizing::options chain [dict create -kit sky130A -corners {tt ss ff} \
        -out build/sizing -workers 4 -hold {}] $argv]
    sizing::run_step {sizing::chain_step [file normalize [dict get $options -out]] \
        [dict get $options -kit] [dict get $options -corners] [dict get $options -hold]}
}
