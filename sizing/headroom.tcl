# Every node and every saturated device's margin of the chosen chain at both supplies and five corners

source [file join [file dirname [info script]] chain.tcl]

namespace eval sizing {
    variable headroom_supplies {1.1 1.3}
    variable headroom_temps {-40 27 125}
}

proc sizing::headroom_nodes {} {
    set nodes {v(vref) v(e) v(half) v(bias)}
    for {set index 1} {$index <= 4} {incr index} {
        lappend nodes v(i$index) v(xstage$index.s) v(xstage$index.da) v(xstage$index.db) \
            v(xstage$index.x) v(o$index)
    }
    return $nodes
}

proc sizing::headroom_step {out kit sizes} {
    variable headroom_corners
    variable headroom_supplies
    variable headroom_temps
    sizing::check_corners $kit $headroom_corners
    set folder [sizing::step_folder $out headroom]
    set stage [dict get $sizes stage]
    set after [dict get $sizes chain subtract_after]
    set name chosen

    # one deck per corner and supply
    set jobs {}
    foreach vdd $headroom_supplies {
        foreach corner $headroom_corners {
            set deck headroom_${corner}_[string map {. p} $vdd]
            dict set jobs $deck [chain::deck "chosen chain at $corner, VDD $vdd V" $sizes $after \
                $kit $corner $vdd $deck.data]
        }
    }
    sizing::run_decks $folder $jobs

    set devices {}
    set nodes {}
    set currents {}
    set least {}
    foreach vdd $headroom_supplies {
        foreach corner $headroom_corners {
            set deck headroom_${corner}_[string map {. p} $vdd]
            set table [chain::read_sweep [file join $folder $deck.data] $sizes]
            chain::check_bias $table $sizes
            chain::check_settled $table
            set temps [dict get $table temp-sweep]
            dict for {device values} [chain::margins $table $vdd $after amplifier [chain::cascoded $sizes]] {
                set low [tcl::mathfunc::min {*}$values]
                set at [lindex $temps [lsearch -exact $values $low]]
                dict set devices $device $corner/$vdd [list $low $at]
                if {$least eq "" || $low < [lindex $least 0]} {
                    set least [list $low $device $corner $vdd $at]
                }
            }
            foreach node [headroom_nodes] {
                foreach temp $headroom_temps {
                    dict set nodes $node $corner/$vdd/$temp [fit::at $temps [dict get $table $node] $temp]
                }
            }
            if {$corner eq "ss" && $vdd == 1.1} {
                set cold {}
                foreach source {vaddsub vdivider} {
                    dict set cold $source [fit::at $temps [dict get $table i($source)] -40]
                }
            }
            if {$corner eq "ff" && $vdd == 1.3} {
                set hot {}
                foreach source {vstage1 vstage2 vstage3 vstage4 vaddsub vdivider vbias} {
                    dict set hot $source [fit::at $temps [dict get $table i($source)] 125]
                }
                set currents $hot
            }
        }
    }
    set result [dict create devices $devices nodes $nodes currents $currents cold $cold least $least]
    return [dict create result $result section [headroom_section $result $sizes]]
}

proc sizing::headroom_section {result sizes} {
    variable headroom_corners
    variable headroom_supplies
    variable headroom_temps
    set conditions {}
    foreach vdd $headroom_supplies {
        foreach corner $headroom_corners {
            lappend conditions $corner/$vdd
        }
    }
    set lines {}
    lappend lines "## Headroom"
    lappend lines ""
    lappend lines "The chosen chain runs at tt, ss, ff, sf and fs at 1.1 and 1.3 V, from -40 to 125 °C in 5 °C\
        steps, with the same ideal core and averaging as the fit. For each saturated device the table\
        gives the least margin over the sweep, Vds less 3 kT/q in mV, and the temperature where it\
        falls. Tail and load are the pfet current sources, pair A and B the two sides from the common\
        source to their drains, mirror out the mirror's output (its drain is DA), amplifier the\
        second stage's nfet (drain X) and cascode the native from OUT to X. A sink, a follower and\
        the follower's native cascode (from VDD to the follower's drain) of the add/subtract path\
        follow each subtraction."
    lappend lines ""
    set least [dict get $result least]
    lappend lines "The least margin of all is [format %.0f [expr {1000 * [lindex $least 0]}]] mV\
        ([lindex $least 1] at [lindex $least 2], [lindex $least 3] V, [lindex $least 4] °C)."
    lappend lines ""
    lappend lines "| device | [join $conditions { | }] |"
    lappend lines "|---|[string repeat ---| [llength $conditions]]"
    dict for {device entries} [dict get $result devices] {
        set cells {}
        foreach condition $conditions {
            lassign [dict get $entries $condition] low at
            lappend cells "[format %.0f [expr {1000 * $low}]] ([format %.0f $at])"
        }
        lappend lines "| $device | [join $cells { | }] |"
    }
    lappend lines ""
    lappend lines "Node voltages in volts (27 °C lies between sweep points and is interpolated):"
    foreach vdd $headroom_supplies {
        lappend lines ""
        lappend lines "| node at $vdd V | [join [lmap corner $headroom_corners {string cat "$corner -40 / 27 / 125 °C"}] { | }] |"
        lappend lines "|---|[string repeat ---| [llength $headroom_corners]]"
        dict for {node entries} [dict get $result nodes] {
            set cells {}
            foreach corner $headroom_corners {
                lappend cells [join [lmap temp $headroom_temps {format %.3f [dict get $entries $corner/$vdd/$temp]}] { / }]
            }
            lappend lines "| [string range $node 2 end-1] | [join $cells { | }] |"
        }
    }
    lappend lines ""
    set currents [dict get $result currents]
    set chain [expr {[dict get $currents vstage1] + [dict get $currents vstage2] + [dict get $currents vstage3] + [dict get $currents vstage4]}]
    set addsub [expr {[dict get $currents vaddsub] + [dict get $currents vdivider]}]
    lappend lines "Currents at ff, 125 °C, 1.3 V:"
    lappend lines ""
    lappend lines "| block | current (uA) | budget (uA) |"
    lappend lines "|---|---|---|"
    for {set index 1} {$index <= 4} {incr index} {
        lappend lines "| stage $index (tail and load) | [format %.3f [expr {1e6 * [dict get $currents vstage$index]}]] | |"
    }
    lappend lines "| four stages | [format %.3f [expr {1e6 * $chain}]] | 2.5 |"
    lappend lines "| add/subtract (divider from VREF, followers from VDD) | [format %.3f [expr {1e6 * $addsub}]] | 1.0 |"
    lappend lines "| bias diode of the stages (part of the core's budget) | [format %.3f [expr {1e6 * [dict get $currents vbias]}]] | |"
    lappend lines ""
    set cold [dict get $result cold]
    lappend lines "The divider's devices sit at a fixed Vgs of Vref/2, so the add/subtract path is far\
        below threshold when cold: it draws [format %.2f [expr {1e9 * ([dict get $cold vaddsub] + [dict get $cold vdivider])}]] nA\
        in all at ss, -40 °C, 1.1 V. Its settling and leakage at that current are not studied here."
    lappend lines ""
    lappend lines "Made by `tclsh sizing/run.tcl` (decks `build/sizing/headroom/headroom_*.sp`). The core,\
        the averaging OTAs and the buffer are ideal here, so their own nodes and currents are not in\
        these tables."
    return [join $lines \n]
}
