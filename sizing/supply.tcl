# The chain's supply rejection: the fit's screen on Vref's line and DC rejection, each supply
# path's share, the hand estimate of the tails' share, and the attempts that brought it down

source [file join [file dirname [info script]] lib chain.tcl]
source [file join [file dirname [info script]] .. tools supply.tcl]

namespace eval sizing {
    variable line_limit 4.0
    variable rejection_limit 48.0
    variable supply_temps {-40 27 125}
    variable supply_points {1.1 1.105 1.11 1.29 1.295 1.3}
    variable supply_groups {tails loads nulling followers}
    variable offset_weight 2.5
}

# Vref at TEMP from one evaluation of chain::evaluate
proc sizing::vref_at {evaluation temp} {
    set key [dict get {-40 vref_m40 27 vref_27 125 vref_125} $temp]
    if {![dict exists $evaluation $key]} {
        error "sizing: no Vref at $temp degC in the run"
    }
    return [dict get $evaluation $key]
}

# A figure in mV/V to two decimals, with no sign on a zero
proc sizing::mv {value} {
    set text [format %.2f $value]
    if {$text eq "-0.00"} {
        return 0.00
    }
    return $text
}

# Rejection in dB of a slope in mV/V; a flat slope counts as 1 nV/V, not as endless rejection
proc sizing::rejection_of {slope} {
    return [supply::rejection_db [expr {max(abs($slope), 1e-9) / 1000.0}]]
}

# Line and DC rejection of one candidate from RUNS (supply -> name -> corner -> evaluation) at
# the six points of supply_points. The line is Vref's change from the lowest to the highest
# supply in mV/V; the DC rejection at each end is from the slope there, by the one-sided
# three-point difference over the two points inside it. Returns the worst line and the least
# rejection with where each falls, and every figure.
proc sizing::supply_figures {runs name corners} {
    variable supply_temps
    variable supply_points
    foreach vdd $supply_points {
        if {![dict exists $runs $vdd $name]} {
            error "sizing: no run of $name at $vdd V for the supply screen"
        }
        foreach corner $corners {
            if {![dict exists $runs $vdd $name $corner]} {
                error "sizing: no run of $name at $corner, $vdd V for the supply screen"
            }
        }
    }
    set points [lsort -real $supply_points]
    if {[llength $points] != 6} {
        error "sizing: the supply screen needs six supply points, not [llength $points]"
    }
    lassign $points low low_in low_far high_far high_in high
    set step [expr {$low_in - $low}]
    foreach {a b} [list $low_far $low_in $high $high_in $high_in $high_far] {
        if {abs(($a - $b) - $step) > 1e-9} {
            error "sizing: the supply points [join $points {, }] are not evenly spaced at each end"
        }
    }
    set worst_line {}
    set least_rejection {}
    set table {}
    foreach corner $corners {
        foreach temp $supply_temps {
            foreach vdd $points {
                set v($vdd) [vref_at [dict get $runs $vdd $name $corner] $temp]
            }
            set line [expr {1000.0 * ($v($high) - $v($low)) / ($high - $low)}]
            set ends [list \
                $low [expr {1000.0 * (-3.0 * $v($low) + 4.0 * $v($low_in) - $v($low_far)) / (2.0 * $step)}] \
                $high [expr {1000.0 * (3.0 * $v($high) - 4.0 * $v($high_in) + $v($high_far)) / (2.0 * $step)}]]
            dict set table $corner/$temp line $line
            if {$worst_line eq "" || abs($line) > abs([lindex $worst_line 0])} {
                set worst_line [list $line $corner $temp]
            }
            foreach {vdd slope} $ends {
                set rejection [rejection_of $slope]
                dict set table $corner/$temp rejection_$vdd $rejection
                if {$least_rejection eq "" || $rejection < [lindex $least_rejection 0]} {
                    set least_rejection [list $rejection $corner $temp $vdd]
                }
            }
        }
    }
    return [dict create line $worst_line rejection $least_rejection table $table]
}

# Candidates whose worst line holds the chain's limit. The DC rejection is reported beside it
# but drops no candidate: at sf, 1.1 V no candidate of the scan reaches the rows' 48 dB with the
# stage's present current (studies/chain_line/attempts.md).
proc sizing::supply_passing {entries figures} {
    variable line_limit
    set passing {}
    foreach entry $entries {
        set name [dict get $entry name]
        if {![dict exists $figures $name]} {
            error "sizing: no supply figures for $name"
        }
        set line [lindex [dict get $figures $name line] 0]
        if {abs($line) <= $line_limit} {
            lappend passing $entry
        }
    }
    return $passing
}

proc sizing::supply_summary {name figures} {
    lassign [dict get $figures $name line] line lcorner ltemp
    lassign [dict get $figures $name rejection] rejection rcorner rtemp rvdd
    return "$name [format %.2f $line] mV/V ($lcorner, $ltemp °C), [format %.1f $rejection] dB ($rcorner, $rtemp °C, $rvdd V)"
}

# Runs CANDIDATES at the supply points other than those in DONE (supply -> chain_runs result),
# and returns the whole set
proc sizing::supply_runs {folder kit corners candidates {done {}}} {
    variable supply_points
    set runs $done
    foreach vdd $supply_points {
        if {[dict exists $runs $vdd]} continue
        dict set runs $vdd [chain_runs [file join $folder [string map {. p} $vdd]] $kit $corners $vdd $candidates]
    }
    return $runs
}

# Vref at both supply ends and three temperatures with HELD copies, one deck a supply
proc sizing::held_jobs {jobs prefix sizes kit corner held {vdds {1.1 1.3}} {scale 1.0}} {
    set after [dict get $sizes chain subtract_after]
    foreach vdd $vdds {
        set deck ${prefix}_[string map {. p} $vdd]
        dict set jobs $deck [chain::deck "chain with [expr {[llength $held] ? [join $held {, }] : "nothing"}] held,\
            $corner, $vdd V" $sizes $after $kit $corner $vdd $deck.data $held $scale]
    }
    return $jobs
}

proc sizing::held_table {folder deck sizes} {
    set table [chain::read_sweep [file join $folder $deck.data] $sizes]
    chain::check_bias $table $sizes
    chain::check_settled $table
    return $table
}

# Each supply path's share of Vref's line at CORNER, found by holding one path at a time; then
# the tails' share by hand, from each tail's gds/Id and each stage's mV per e-fold of its tail
proc sizing::shares {folder kit corner sizes} {
    variable supply_groups
    variable supply_temps
    sizing::check_corners $kit [list $corner]
    set variants [list none {} all $supply_groups]
    foreach group $supply_groups {
        lappend variants $group [list $group]
    }
    set jobs {}
    foreach {label held} $variants {
        set jobs [held_jobs $jobs share_$label $sizes $kit $corner $held]
    }

    # the tails' current stepped by 5 % with the tails held at 1.2 V, for each stage's mV per e-fold
    foreach {label scale} {step_low 1.0 step_high 1.05} {
        set jobs [held_jobs $jobs $label $sizes $kit $corner tails 1.2 $scale]
    }
    sizing::run_decks $folder $jobs

    set lines {}
    foreach {label held} $variants {
        set low [held_table $folder share_${label}_1p1 $sizes]
        set high [held_table $folder share_${label}_1p3 $sizes]
        foreach temp $supply_temps {
            dict set lines $label $temp [expr {1000.0 * ([fit::at [dict get $high temp-sweep] [dict get $high v(vref)] $temp] \
                - [fit::at [dict get $low temp-sweep] [dict get $low v(vref)] $temp]) / 0.2}]
        }
    }
    set result [dict create lines $lines]
    foreach group $supply_groups {
        foreach temp $supply_temps {
            dict set result share $group $temp [expr {[dict get $lines none $temp] - [dict get $lines $group $temp]}]
        }
    }

    # each stage's offset against its tail current, and its tail's gds/Id at its own source level
    set base [held_table $folder step_low_1p2 $sizes]
    set stepped [held_table $folder step_high_1p2 $sizes]
    set after [dict get $sizes chain subtract_after]
    set reference [held_table $folder share_none_1p1 $sizes]
    set gds_jobs {}
    for {set index 1} {$index <= 4} {incr index} {
        foreach temp $supply_temps {
            set offsets {}
            foreach table [list $base $stepped] {
                set temps [dict get $table temp-sweep]
                lappend offsets [expr {[fit::at $temps [dict get $table v(o$index)] $temp] \
                    - [fit::at $temps [dict get $table v(i$index)] $temp]}]
            }
            dict set result per_efold $index $temp [expr {1000.0 * ([lindex $offsets 1] - [lindex $offsets 0]) / log(1.05)}]
            set level [fit::at [dict get $reference temp-sweep] [dict get $reference v(xstage$index.s)] $temp]
            dict set result source_level $index $temp $level
            dict set gds_jobs gds_${index}_[string map {- m} $temp] [tail_deck $kit $corner $sizes $temp $level \
                gds_${index}_[string map {- m} $temp].data]
        }
    }
    sizing::run_decks $folder $gds_jobs
    foreach temp $supply_temps {
        set estimate 0.0
        for {set index 1} {$index <= 4} {incr index} {
            set table [sizing::table [file join $folder gds_${index}_[string map {- m} $temp].data] {v-sweep i(vtail)}]
            lassign [dict get $table i(vtail)] i_low i_high
            lassign [dict get $table v-sweep] v_low v_high
            if {$i_low == 0 || $i_high == 0 || $i_low * $i_high < 0} {
                error "sizing: the tail at stage $index, $temp degC carries [format %.3g $i_low] and [format %.3g $i_high] A"
            }
            set gds_id [expr {log($i_high / $i_low) / ($v_high - $v_low)}]
            dict set result gds_id $index $temp $gds_id
            set estimate [expr {$estimate + $gds_id * [dict get $result per_efold $index $temp] / $sizing::offset_weight}]
        }
        dict set result estimate $temp $estimate
    }
    return $result
}

# One tail unit copying the bias diode, its drain held at LEVEL, VDD at both supply ends
proc sizing::tail_deck {kit corner sizes temp level data} {
    set stage [dict get $sizes stage]
    set text [sizing::preamble "one tail unit with its drain at $level V, $temp degC" $kit $corner]
    append text ".temp $temp\nVdd vdd 0 1.2\nVs s 0 $level\n"
    append text "Bbias bias 0 I = [circuit::require $sizes {bias current}]*pwr((temper+273.15)/300.15,\
        [circuit::require $sizes {bias law}])\n"
    append text [circuit::mos biasdiode bias bias vdd vdd [dict get $stage tail model] \
        [dict get $stage tail w] [dict get $stage tail l]] \n
    append text "Vtail vdd top 0\n"
    append text [circuit::mos tail s bias top vdd [dict get $stage tail model] \
        [dict get $stage tail w] [dict get $stage tail l]] \n
    append text ".control\nset num_threads=1\nset wr_vecnames\nset wr_singlescale\n"
    append text "dc vdd 1.1 1.3 0.2\nwrdata $data i(vtail)\n.endc\n.end\n"
    return $text
}

# The forms tried on the way, at the chosen N K: worst line and least DC rejection over the five
# corners, the area of the parts that changed, and the chain's current at ff, 125 degC, 1.3 V
proc sizing::supply_attempts {folder kit sizes} {
    variable headroom_corners
    set forms {}
    set bare $sizes
    dict unset bare addsub cascode
    foreach {label form} [list bare_4 [dict replace $bare] cascode_4 $sizes cascode_8 $sizes chosen $sizes] {
        switch $label {
            bare_4 - cascode_4 {
                dict set form stage tail w 4
                dict set form stage tail l 4
            }
            cascode_8 {
                dict set form stage tail w 8
                dict set form stage tail l 8
            }
        }
        lappend forms $label $form
    }
    set result {}
    foreach {label form} $forms {
        set name [candidate_name $form]
        set runs [supply_runs [file join $folder $label] $kit $headroom_corners [list $form]]
        set figures [supply_figures $runs $name $headroom_corners]
        set stage [dict get $form stage]
        set tail_area [expr {[dict get $stage tail w] * [dict get $stage tail l]}]
        lassign [circuit::load_unit $stage] load_w load_l
        set copies [expr {(4 * [dict get $stage tail units] + 1) * $tail_area \
            + 4 * [dict get $stage load units] * $load_w * $load_l}]
        set cascodes [expr {[dict exists $form addsub cascode] ? [llength [dict get $form chain subtract_after]] \
            * [dict get $form addsub cascode w] * [dict get $form addsub cascode l] : 0.0}]
        set hot [dict get $runs 1.3 $name ff]
        set table [sizing::table [dict get $hot data] {temp-sweep i(vstage1) i(vstage2) i(vstage3) i(vstage4) i(vaddsub)}]
        set current 0.0
        foreach source {vstage1 vstage2 vstage3 vstage4 vaddsub} {
            set current [expr {$current + abs([fit::at [dict get $table temp-sweep] [dict get $table i($source)] 125])}]
        }
        dict set result $label [dict create figures $figures copies $copies cascodes $cascodes current $current \
            tail "[dict get $stage tail w]/[dict get $stage tail l]" cascoded [dict exists $form addsub cascode]]
    }
    return $result
}

proc sizing::supply_step {out kit sizes} {
    variable headroom_corners
    sizing::check_corners $kit $headroom_corners
    set folder [sizing::step_folder $out supply]
    set shares [shares [file join $folder shares] $kit tt $sizes]
    set attempts [supply_attempts [file join $folder attempts] $kit $sizes]
    set result [dict create shares $shares attempts $attempts]
    return [dict create result $result section [supply_section $result $sizes]]
}

proc sizing::supply_section {result sizes} {
    variable supply_temps
    variable line_limit
    variable rejection_limit
    set shares [dict get $result shares]
    set lines {}
    lappend lines "## Supply rejection"
    lappend lines ""
    lappend lines "The chain alone, with the core and the averaging ideal as in the fit, and the bias diode and\
        every copy real. Each path's share of Vref's line (its change from 1.1 to 1.3 V, in mV/V) at tt is\
        found by holding that path's supply: its copies hang from a fixed 1.2 V, and the pfet copies' gates\
        from a bias diode of their own there on the same ideal law. The tails are the pairs' current\
        sources, the loads the second stages' pfets, the nulling copies the\
        [dict get $sizes stage nulling source_w]/[dict get $sizes stage nulling source_l] um pfets that feed each nulling element, and the followers the subtract followers with their native cascodes. The bias\
        diode carries the ideal current and its own Vds is its Vgs, so nothing in it follows VDD; the\
        line with every copy held is the check that no other path is left."
    lappend lines ""
    lappend lines "| path | [join [lmap temp $supply_temps {string cat "$temp °C (mV/V)"}] { | }] |"
    lappend lines "|---|[string repeat ---| [llength $supply_temps]]"
    lappend lines "| whole chain | [join [lmap temp $supply_temps {format %.2f [dict get $shares lines none $temp]}] { | }] |"
    foreach {group label} {tails "tails" loads "second-stage loads" nulling "nulling copies" followers "subtract followers"} {
        lappend lines "| $label | [join [lmap temp $supply_temps {mv [dict get $shares share $group $temp]}] { | }] |"
    }
    lappend lines "| bias diode | [join [lmap temp $supply_temps {string cat none}] { | }] |"
    lappend lines "| sum of the shares | [join [lmap temp $supply_temps {
        format %.2f [expr {[dict get $shares share tails $temp] + [dict get $shares share loads $temp] \
            + [dict get $shares share nulling $temp] + [dict get $shares share followers $temp]}]
    }] { | }] |"
    lappend lines "| every copy held | [join [lmap temp $supply_temps {mv [dict get $shares lines all $temp]}] { | }] |"
    lappend lines ""
    lappend lines "The tails' share by hand: each tail unit copies the bias diode with its drain held at its stage's\
        source level (from the chain at 1.1 V), so d(ln I)/dVDD from 1.1 to 1.3 V is its gds/Id. Each\
        stage's offset moves by its mV per e-fold of tail current (the tails stepped by 5 % in the chain,\
        tt, 1.2 V), and a stage offset reaches Vref at 1/$sizing::offset_weight for s = 2. The estimate is\
        the sum over the four stages of gds/Id times mV per e-fold over $sizing::offset_weight:"
    lappend lines ""
    lappend lines "| stage | [join [lmap temp $supply_temps {string cat "gds/Id at $temp °C (1/V)"}] { | }] | [join [lmap temp $supply_temps {string cat "mV per e-fold at $temp °C"}] { | }] |"
    lappend lines "|---|[string repeat ---| [expr {2 * [llength $supply_temps]}]]"
    for {set index 1} {$index <= 4} {incr index} {
        lappend lines "| $index | [join [lmap temp $supply_temps {format %.4f [dict get $shares gds_id $index $temp]}] { | }] | [join [lmap temp $supply_temps {format %.1f [dict get $shares per_efold $index $temp]}] { | }] |"
    }
    lappend lines ""
    lappend lines "| tails' share | [join [lmap temp $supply_temps {string cat "$temp °C (mV/V)"}] { | }] |"
    lappend lines "|---|[string repeat ---| [llength $supply_temps]]"
    lappend lines "| simulated (held) | [join [lmap temp $supply_temps {format %.2f [dict get $shares share tails $temp]}] { | }] |"
    lappend lines "| by hand | [join [lmap temp $supply_temps {format %.2f [dict get $shares estimate $temp]}] { | }] |"
    lappend lines "| ratio | [join [lmap temp $supply_temps {format %.2f [expr {[dict get $shares estimate $temp] / [dict get $shares share tails $temp]}]}] { | }] |"
    lappend lines ""
    lappend lines "The attempts, each at the chosen N K over tt, ss, ff, sf and fs and -40, 27 and 125 °C, with\
        the tail and bias-diode unit changed and the rest as chosen. The\
        line is Vref's change from 1.1 to 1.3 V; the DC rejection at each supply end is from the\
        slope there, by the one-sided difference over the points 5 and 10 mV inside it. The copies' area is every tail, load and the bias\
        diode; the current is the four stages and the followers at ff, 125 °C, 1.3 V. Each load keeps\
        its [join [circuit::load_unit [dict get $sizes stage]] /] um unit, and the nulling element's bias copy its\
        [dict get $sizes stage nulling source_w]/[dict get $sizes stage nulling source_l] um."
    lappend lines ""
    lappend lines "| form | worst line (mV/V) | where | least DC rejection (dB) | where | copies' area (um²) | cascodes' area (um²) | current (uA) |"
    lappend lines "|---|---|---|---|---|---|---|---|"
    foreach {label words} {bare_4 "4/4 um tail unit, bare followers" \
            cascode_4 "4/4 um tail unit, native cascode on each follower" \
            cascode_8 "8/8 um tail unit, native cascode on each follower" \
            chosen "[dict get $sizes stage tail w]/[dict get $sizes stage tail l] um tail unit, native cascode on each follower (chosen)"} {
        set attempt [dict get $result attempts $label]
        lassign [dict get $attempt figures line] line lcorner ltemp
        lassign [dict get $attempt figures rejection] rejection rcorner rtemp rvdd
        lappend lines "| [subst $words] | [format %.2f [expr {abs($line)}]] | $lcorner, $ltemp °C | [format %.1f $rejection] | $rcorner, $rtemp °C, $rvdd V | [format %.0f [dict get $attempt copies]] | [format %.1f [dict get $attempt cascodes]] | [format %.3f [expr {1e6 * [dict get $attempt current]}]] |"
    }
    lappend lines ""
    lappend lines "The rows ask at most $line_limit mV/V of line and at least $rejection_limit dB of rejection at\
        DC and 1 kHz, at 1.1 and 1.3 V. The fit drops a candidate whose line exceeds $line_limit mV/V at\
        any of the five corners and three temperatures, and reports its least DC rejection beside it\
        (section \"N K, s and the subtraction points\"). At sf and 1.1 V the rejection stays under\
        $rejection_limit dB: stage 1's tail when cold, and stage 4's when hot, sit a few thermal\
        voltages from the edge of saturation, where the drain term of the weak-inversion current\
        moves whatever the length. A replica of the tail's Vds at a bias diode of each stage, less\
        bias current, a 4/2 um pair unit and wider mirror units were run and are in\
        `studies/chain_line/attempts.md`; less current reaches the rows, and sizing part 2 sets the\
        stage current. The 8/8 um tail unit moves Vref less than the chosen one, but its gates\
        load the bias line, and in the `chain_step` bench the chain then moved 4.8 mV from 80 to\
        100 us after the supply ramp at ss, -40 °C (the same study)."
    lappend lines ""
    lappend lines "Made by `tclsh sizing/run.tcl`, or for this section alone `tclsh sizing/supply.tcl`, on\
        `sizing/sizes.tcl` (decks `build/sizing/supply/shares/*.sp` and `build/sizing/supply/attempts/*/*/*.sp`). Not run here: AC (the `chain_psrr` bench runs it in\
        signoff), mismatch, a real core, real averaging OTAs and the buffer."
    return [join $lines \n]
}

# Reruns this section alone on sizing/sizes.tcl and puts it in place of the report's own
proc sizing::supply_rewrite {report out kit} {
    source [file join [file dirname [info script]] sizes.tcl]
    set section [dict get [supply_step $out $kit $sizes] section]
    set handle [open $report]
    set text [read $handle]
    close $handle
    set start [string first "## Supply rejection\n" $text]
    if {$start < 0} {
        error "sizing: $report has no section \"Supply rejection\""
    }
    set end [string first "\n## " $text [expr {$start + 1}]]
    if {$end < 0} {
        error "sizing: $report has no section after \"Supply rejection\""
    }
    set text [string replace $text $start $end "$section\n"]
    set handle [open $report.partial w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $report.partial $report
}

# command line
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]
        && ![info exists ::sizing_supply_main]} {
    set ::sizing_supply_main 1
    source [file join [file dirname [file normalize [info script]]] chain.tcl]
    set options [sizing::options supply [dict create -kit sky130A -out build/sizing -workers 4 \
        -report [file join [file dirname [file normalize [info script]]] report.md]] $argv]
    if {[catch {sizing::supply_rewrite [dict get $options -report] [file normalize [dict get $options -out]] \
            [dict get $options -kit]} message]} {
        puts stderr $message
        exit 1
    }
    puts "sizing: rewrote section \"Supply rejection\" of [dict get $options -report]"
}
