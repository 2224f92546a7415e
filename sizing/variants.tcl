# The chosen chain against the two forms the design review warned about

source [file join [file dirname [info script]] chain.tcl]

proc sizing::variants_step {out kit corners sizes} {
    set folder [file join $out variants]
    file delete -force $folder
    set after [dict get $sizes chain subtract_after]
    set name [candidate_name $sizes]

    # add/subtract bodies at VSS instead of on their sources
    set bodies $sizes
    dict set bodies addsub body vss
    set runs [chain_runs [file join $folder body] $kit $corners 1.2 [list $bodies]]
    set body [dict get $runs $name]

    # the constant and PTAT laws, with N refitted at the chosen K, pair length and placement
    set laws {}
    foreach law {0 1} {
        set candidates {}
        for {set n 10} {$n <= 40} {incr n 2} {
            set candidate [dict replace $sizes]
            dict set candidate stage pair mb $n
            dict set candidate bias law $law
            dict set candidate pnp law $law
            lappend candidates $candidate
        }
        set runs [chain_runs [file join $folder law$law] $kit $corners 1.2 $candidates]
        set judged [lmap candidate $candidates {judge $candidate [dict get $runs [candidate_name $candidate]] $corners}]
        set inside [lmap entry $judged {
            set ok 1
            foreach corner $corners {
                set vref [dict get $entry vrefs $corner]
                if {$vref < [lindex $sizing::vref_window 0] || $vref > [lindex $sizing::vref_window 1]} {
                    set ok 0
                }
            }
            expr {$ok ? $entry : [continue]}
        }]
        dict set laws $law [fit::best [expr {[llength $inside] ? $inside : $judged}] worst_drift name]
        dict set laws $law inside [llength $inside]
    }

    set result [dict create body $body laws $laws]
    return [dict create result $result section [variants_section $result $corners]]
}

proc sizing::variants_section {result corners} {
    set lines {}
    lappend lines "## The native's place, the add/subtract bodies and the bias law"
    lappend lines ""
    lappend lines "The design review's fault 3 asks for the native nfet_03v3_nvt where its negative Vgs adds\
        headroom, and suggests a cascode on the mirror's output with its gate at a fixed low voltage.\
        We tried that place first, with the same sizes and the gate at VSS. The native's |Vgs| sets\
        the mirror output's drain, and it grows with temperature and at the fast n corners, while\
        the second stage's Vgs, which sets the cascode's drain, falls in both. So the cascode runs\
        out of drain voltage when hot, and at the slow n corners the mirror's output runs out when\
        cold. On the second stage's amplifier, still with its gate at VSS, the native\
        keeps the amplifier's drain 3 kT/q up for nothing and leaves the first stage's drains at the\
        mirror's level. The sizing report of commit 7f68989 tables the least margin of the chosen\
        chain with the native moved to the mirror's output (down to 91 mV short), from runs in\
        ngspice's own mode. That form is not run here. It cannot carry the nulling element, so its\
        stage oscillates, and in the kit's simulator mode every point of a DC sweep is a fresh\
        operating point whose last resort, a transient from the deck's sources, then never settles."
    lappend lines ""
    lappend lines "Fault 4 puts every add/subtract device in its own well with its body on its source. With\
        the divider's top device and the followers' bodies at VSS instead, the same chain gives, at\
        1.2 V:"
    lappend lines ""
    lappend lines "| corner | drift (ppm/K) | Vref at 27 °C (V) |"
    lappend lines "|---|---|---|"
    foreach corner $corners {
        set evaluation [dict get $result body $corner]
        lappend lines "| $corner | [format %.1f [dict get $evaluation drift]] | [format %.4f [dict get $evaluation vref_27]] |"
    }
    lappend lines ""
    lappend lines "The law of the stage bias was fixed at T^2 for the fit. With the same K, pair unit and\
        placement, N refitted from 10 to 40 for a constant bias and for a PTAT bias (the PNP on the\
        same law) gives, at 1.2 V, the least worst-corner drift with Vref at 27 °C inside its window:"
    lappend lines ""
    lappend lines "| law | N | worst drift (ppm/K) | Vref at 27 °C, [join $corners { / }] (V) | least margin at 1.2 V (mV) |"
    lappend lines "|---|---|---|---|---|"
    dict for {law entry} [dict get $result laws] {
        lappend lines "| T^$law | [dict get $entry n] | [format %.1f [dict get $entry worst_drift]] | [join [lmap corner $corners {format %.3f [dict get $entry vrefs $corner]}] { / }] | [format %.0f [expr {1000 * [dict get $entry least_margin]}]] |"
    }
    lappend lines ""
    lappend lines "These two were not screened at 1.1 and 1.3 V or at sf and fs."
    lappend lines ""
    lappend lines "Made by `tclsh sizing/run.tcl` (decks `build/sizing/variants/body/*.sp`, `law0/*.sp`\
        and `law1/*.sp`)."
    return [join $lines \n]
}
