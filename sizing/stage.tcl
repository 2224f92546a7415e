# One stage's offset against temperature at its real bias, for each bias law tried

source [file join [file dirname [info script]] lib chain.tcl]
source [file join [file dirname [info script]] slope_factor.tcl]

namespace eval sizing {
    variable stage_laws {0 1 2}
    variable stage_input 0.28
}

proc sizing::stage_deck {kit corner sizes data} {
    variable stage_input
    set stage [circuit::require $sizes stage]
    lassign [circuit::op_recovery] options recovery
    set text [sizing::preamble "one PTAT stage, OUT on FB, IN at $stage_input V" $kit $corner]
    append text "$options\n"
    append text "Vdd vdd 0 1.2\n"
    append text "Vin in 0 $stage_input\n"
    append text [circuit::stage rk_ptat_stage_study $stage] \n
    append text "Bbias bias 0 I = [circuit::require $sizes {bias current}]*pwr((temper+273.15)/300.15,\
        [circuit::require $sizes {bias law}])\n"
    append text [circuit::mos biasdiode bias bias vddbias vddbias [dict get $stage tail model] \
        [dict get $stage tail w] [dict get $stage tail l]] \n
    append text "Vbias vdd vddbias 0\n"
    append text "Xstage vdd 0 in out out bias rk_ptat_stage_study\n"
    append text ".nodeset v(out)=0.45 v(xstage.da)=0.4 v(xstage.db)=0.4 v(xstage.s)=0.8 v(xstage.x)=0.2\n"
    append text ".control\nset num_threads=1\nset wr_vecnames\nset wr_singlescale\n"
    append text "$recovery\ndc temp 125 -40 -5\n"
    append text "wrdata $data v(out) v(in) i(vbias)\n.endc\n.end\n"
    return $text
}

# Per-unit currents of the two sides at 27 °C, and their geometric mean
proc sizing::stage_unit_currents {sizes} {
    set stage [dict get $sizes stage]
    set unit [dict get $sizes bias current]
    set a [dict get $stage mirror a]
    set b [dict get $stage mirror b]
    set side_a [expr {$unit * $a / double([dict get $stage pair ma]) * [dict get $stage pair sa]}]
    set side_b [expr {$unit * $b / double([dict get $stage pair mb]) * [dict get $stage pair sb]}]
    return [list $side_a $side_b [expr {sqrt($side_a * $side_b)}]]
}

proc sizing::stage_step {out kit corners sizes} {
    variable stage_laws
    sizing::check_corners $kit $corners
    set folder [sizing::step_folder $out stage]

    set jobs {}
    foreach law $stage_laws {
        foreach corner $corners {
            set shifted $sizes
            dict set shifted bias law $law
            set name stage_law[string map {. p} $law]_$corner
            dict set jobs $name [stage_deck $kit $corner $shifted $name.data]
        }
    }
    sizing::run_decks $folder $jobs

    set result {}
    foreach law $stage_laws {
        foreach corner $corners {
            set shifted $sizes
            dict set shifted bias law $law
            set name stage_law[string map {. p} $law]_$corner
            set table [sizing::table [file join $folder $name.data] {temp-sweep v(out) v(in) i(vbias)}]
            chain::check_bias $table $shifted
            set temps [dict get $table temp-sweep]
            set offset [lmap a [dict get $table v(out)] b [dict get $table v(in)] {expr {$a - $b}}]
            set line [fit::line $temps $offset]
            dict set result $law $corner [dict create \
                m40 [fit::at $temps $offset -40] room [fit::at $temps $offset 27] \
                hot [fit::at $temps $offset 125] slope [dict get $line slope] \
                intercept [dict get $line intercept_0k] bow [dict get $line bow]]
            set path [file join $folder offset_law[string map {. p} $law]_$corner.csv]
            dict set result csv $law $corner [sizing::write_sweep $path offset_v $temps $offset]
        }
    }

    # n(T) of one pair unit at the two sides' geometric-mean current, beside the stage
    lassign [stage_unit_currents $sizes] side_a side_b mean
    set stage [dict get $sizes stage]
    set device [dict create model [dict get $stage pair model] w [dict get $stage pair w] \
        l [dict get $stage pair l] current $mean exponent [dict get $sizes bias law]]
    set slope [sizing::slope_factor_step $out $kit $corners $device]
    dict set result slope_factor [dict get $slope result]
    dict set result unit_currents [list $side_a $side_b $mean]
    return [dict create result $result section [stage_section $result $sizes $corners]]
}

proc sizing::stage_section {result sizes corners} {
    variable stage_laws
    variable stage_input
    set stage [dict get $sizes stage]
    set n [expr {[dict get $stage pair mb] / double([dict get $stage pair ma]) * [dict get $stage pair sa] / [dict get $stage pair sb]}]
    set k [expr {[dict get $stage mirror a] / double([dict get $stage mirror b])}]
    lassign [dict get $result unit_currents] side_a side_b mean
    set lines {}
    lappend lines "## One stage's offset"
    lappend lines ""
    lappend lines "One stage at the chosen sizes (N = [format %g $n], K = [format %g $k]) runs as a follower,\
        OUT on FB, with IN at $stage_input V and VDD at 1.2 V. Its bias is [format %g [expr {1e9 * [dict get $sizes bias current]}]] nA\
        a unit at 27 °C, so side A carries [format %.0f [expr {1e9 * $side_a}]] nA on one unit and side B\
        [format %.1f [expr {1e9 * $side_b}]] nA a unit, and the unit current scales as (T/300.15 K)^law.\
        Law 0 is a constant bias, law 1 a PTAT bias standing for a plain core, and law 2 the bias the\
        chain is fitted with. The intercept is the least-squares line's value at 0 K, and the bow the\
        largest signed distance from the end-to-end line."
    lappend lines ""
    lappend lines "| law | corner | offset at -40 / 27 / 125 °C (V) | slope (mV/K) | intercept at 0 K (mV) | bow (mV) |"
    lappend lines "|---|---|---|---|---|---|"
    foreach law $stage_laws {
        foreach corner $corners {
            set entry [dict get $result $law $corner]
            lappend lines "| T^$law | $corner | [format %.4f [dict get $entry m40]] / [format %.4f [dict get $entry room]] / [format %.4f [dict get $entry hot]] | [format %.3f [expr {1000 * [dict get $entry slope]}]] | [format %.1f [expr {1000 * [dict get $entry intercept]}]] | [format %.2f [expr {1000 * [dict get $entry bow]}]] |"
        }
    }
    lappend lines ""
    lappend lines "A steeper law gives a steeper offset and a deeper bow. Which law the chain needs is\
        decided on the whole chain, where the PNP's own bow counts too (section \"The native's place,\
        the add/subtract bodies and the bias law\"). The slope factor n(T) of one pair\
        unit, diode connected with its body on its source, at the geometric mean of the two sides'\
        unit currents ([format %.1f [expr {1e9 * $mean}]] nA at 27 °C, scaled as T^[dict get $sizes bias law]),\
        from its own deck:"
    lappend lines ""
    lappend lines "| corner | n at -40 °C | n at 27 °C | n at 125 °C |"
    lappend lines "|---|---|---|---|"
    foreach corner $corners {
        set entry [dict get $result slope_factor $corner]
        lappend lines "| $corner | [join [lmap key {n_m40 n_27 n_125} {format %.3f [dict get $entry $key]}] { | }] |"
    }
    lappend lines ""
    lappend lines "Made by `tclsh sizing/run.tcl` (decks `build/sizing/stage/stage_law*_*.sp` and\
        `build/sizing/slope_factor/slope_factor_*.sp`). Not run here: sf and fs, other inputs than\
        $stage_input V, and mismatch."
    return [join $lines \n]
}
