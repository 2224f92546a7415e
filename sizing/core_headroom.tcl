# Sizing step: headroom of the CTAT core and its start-up, from the cells as exported from xschem

source [file join [file dirname [info script]] lib chain.tcl]

namespace eval sizing {
    variable core_corners {tt ss ff sf fs}
    variable core_supplies {1.1 1.3}
    variable core_vref 0.6
    variable core_cells [file normalize [file join [file dirname [info script]] .. cells]]
    variable core_includes {rk_ctat rk_startup rk_pnp_1x8 rk_mim_0p5}
    # cell, its instance in the deck and the deck's nets on its named ports
    variable core_instances {
        rk_ctat    {xctat    {VCTAT v(vctat) BIAS v(bias)}}
        rk_startup {xstartup {BIAS v(bias)}}
    }
    # device, cell, type, drain, source; a name ending in * is a series stack taken as one
    # device. The mirror outputs are found in the netlist and go ahead of these.
    variable core_devices {
        MLA1 rk_ctat    p DA   VDD
        MLB1 rk_ctat    p BIAS VDD
        MPA1 rk_ctat    n DA   TS
        MPB1 rk_ctat    n BIAS TS
        MTT1 rk_ctat    n TS   VSS
        MS*  rk_startup p SD   VDD
        MSD1 rk_startup n SD   VSS
        MU*  rk_startup p SU   VDD
    }
}

# Every X instance of the two cells, as cell -> instance -> {nodes model}
proc sizing::core_netlist {folder} {
    set netlist {}
    foreach cell {rk_ctat rk_startup} {
        set path [file join $folder $cell.spice]
        if {![file isfile $path]} {
            error "sizing: no netlist $path"
        }
        set handle [open $path]
        set text [string map {"\n+" " "} [read $handle]]
        close $handle
        set inside 0
        set instances {}
        foreach line [split $text \n] {
            set fields [regexp -all -inline {\S+} $line]
            set first [string tolower [lindex $fields 0]]
            if {$first eq ".subckt" && [lindex $fields 1] eq $cell} {
                set inside 1
            } elseif {$first eq ".ends"} {
                set inside 0
            } elseif {$inside && [string match x* $first]} {
                set model [lsearch -regexp $fields =]
                set model [expr {$model < 0 ? [llength $fields] - 1 : $model - 1}]
                dict set instances [string toupper [lindex $fields 0]] \
                    [list [string toupper [lrange $fields 1 $model-1]] [lindex $fields $model]]
            }
        }
        if {![dict size $instances]} {
            error "sizing: $path holds no instances of subcircuit $cell"
        }
        dict set netlist $cell $instances
    }
    return $netlist
}

# Instances named PREFIX and a number, in order of the number
proc sizing::core_units {instances prefix} {
    set units {}
    foreach name [dict keys $instances] {
        if {[regexp "^X${prefix}(\\d+)\$" $name -> number]} {
            lappend units [list $name $number]
        }
    }
    return [lmap unit [lsort -integer -index 1 $units] {lindex $unit 0}]
}

proc sizing::core_label {units} {
    set first [string range [lindex $units 0] 1 end]
    if {[llength $units] == 1} {
        return $first
    }
    return $first..[string range [lindex $units end] 1 end]
}

# The first of UNITS whose drain, gate and source match (a "" matches any node)
proc sizing::core_find {cell instances units drain gate source what} {
    set found {}
    foreach name $units {
        lassign [lrange [lindex [dict get $instances $name] 0] 0 2] d g s
        if {($drain eq "" || $d eq $drain) && ($gate eq "" || $g eq $gate)
                && ($source eq "" || $s eq $source)} {
            lappend found $name
        }
    }
    if {![llength $found]} {
        error "sizing: $cell has no $what"
    }
    return [lindex $found 0]
}

# Named nets of the two cells and where the deck has them. Ports other than those in
# core_instances are the rails or VREF, and nets named like MN_1 are inside a series stack.
proc sizing::core_nodes {netlist} {
    variable core_instances
    set nodes {}
    dict for {cell entry} $core_instances {
        lassign $entry instance ports
        set names {}
        dict for {name device} [dict get $netlist $cell] {
            foreach net [lindex $device 0] {
                if {$net ni $names} {
                    lappend names $net
                }
            }
        }
        foreach net [lsort $names] {
            if {[dict exists $ports $net]} {
                dict set nodes $net [dict get $ports $net]
            } elseif {$net ni {VDD VSS VREF} && ![regexp {^[A-Z]+_[0-9]+$} $net]} {
                dict set nodes $net v($instance.[string tolower $net])
            }
        }
    }
    return $nodes
}

# What the step needs from the netlists: the devices and nets it reads, the units whose Vth it
# reads and the labels of the stacks. A device that is missing or wired otherwise stops the step.
proc sizing::core_layout {netlist} {
    variable core_devices
    set nodes [core_nodes $netlist]

    # mirror outputs, the first unit of every group of pfets from VDD with the gate on BIAS
    set devices {}
    set mirrors {}
    set groups {}
    foreach name [lsort -dictionary [dict keys [dict get $netlist rk_ctat]]] {
        lassign [dict get $netlist rk_ctat $name] pins model
        lassign $pins d g s
        if {[string match *pfet* $model] && $g eq "BIAS" && $s eq "VDD"
                && [regexp {^X([A-Z]+)[0-9]+$} $name -> group] && $group ni $groups} {
            lappend groups $group
            set unit [string range $name 1 end]
            lappend devices [list $unit p $d VDD]
            dict set mirrors $unit $d
        }
    }
    if {![dict size $mirrors]} {
        error "sizing: rk_ctat has no mirror output (a pfet from VDD with its gate on BIAS)"
    }

    set stacks {}
    foreach {name cell type drain source} $core_devices {
        set instances [dict get $netlist $cell]
        foreach node [list $drain $source] {
            if {$node ni {VDD VSS} && ![dict exists $nodes $node]} {
                error "sizing: $cell has no net $node for $name"
            }
        }
        if {[string match {*\*} $name]} {
            set units [core_units $instances [string trimright $name *]]
            if {![llength $units]} {
                error "sizing: $cell has no stack X$name"
            }
            set ends {}
            foreach unit $units {
                lassign [lindex [dict get $instances $unit] 0] d g s
                lappend ends $d $s
            }
            if {$drain ni $ends || $source ni $ends} {
                error "sizing: the stack [core_label $units] of $cell does not run from $source to $drain"
            }
            set label [core_label $units]
            dict set stacks $drain $label
        } else {
            if {![dict exists $instances X$name]} {
                error "sizing: $cell has no instance X$name"
            }
            lassign [dict get $instances X$name] pins model
            lassign $pins d g s
            if {$d ne $drain || $s ne $source} {
                error "sizing: X$name of $cell runs from $s to $d, not from $source to $drain"
            }
            set label $name
        }
        lappend devices [list $label $type $drain $source]
    }
    foreach node {R M E2 G SU} {
        if {![dict exists $nodes $node]} {
            error "sizing: the cells have no net $node"
        }
    }

    set ctat [dict get $netlist rk_ctat]
    set startup [dict get $netlist rk_startup]
    set native [core_units $ctat MN]
    core_find rk_ctat $ctat $native R G "" "native unit from R with its gate on G"
    set bottom [core_find rk_ctat $ctat $native "" G M "native unit onto M with its gate on G"]
    set lvt [core_units $ctat MP]
    set unit [core_find rk_ctat $ctat $lvt E2 VSS M "pfet from M to E2 with its gate on VSS"]
    set sinks [core_units $startup MSM]
    core_find rk_startup $startup $sinks SU SD VSS "sink from SU with its gate on SD"
    set kick [core_units $startup MK]
    set kick_unit [core_find rk_startup $startup $kick "" SU VSS "kick device with its gate on SU"]

    # ngspice names the model's own device inside the kit subcircuit m<model>
    set vth {}
    foreach {key cell instance name} [list native rk_ctat xctat $bottom lvt rk_ctat xctat $unit \
            kick rk_startup xstartup $kick_unit] {
        set model [lindex [dict get $netlist $cell $name] 1]
        dict set vth $key "@m.$instance.[string tolower $name].m[string tolower $model]\[vth\]"
    }
    return [dict create devices $devices mirrors $mirrors nodes $nodes stacks $stacks vth $vth \
        native [core_label $native] native_bottom [string range $bottom 1 end] lvt [core_label $lvt] \
        lvt_unit [string range $unit 1 end] sinks [core_label $sinks] kick [core_label $kick] \
        kick_unit [string range $kick_unit 1 end]]
}

proc sizing::core_vectors {layout} {
    return [concat temp-sweep [dict values [dict get $layout nodes]] [dict values [dict get $layout vth]]]
}

# One DC temperature sweep of both cells at one corner and supply, run from hot to cold like
# the chain decks
proc sizing::core_deck {title kit corner vdd data layout} {
    variable core_cells
    variable core_includes
    variable core_vref
    lassign [circuit::op_recovery] options recovery
    set text [preamble $title $kit $corner]
    append text "$options\n"
    foreach cell $core_includes {
        append text ".include [file join $core_cells $cell.spice]\n"
    }
    append text "Vdd vdd 0 $vdd\nVref vref 0 $core_vref\n"
    append text "Xctat vdd 0 vref vctat bias rk_ctat\nXstartup vdd 0 bias rk_startup\n"
    append text ".save all [join [dict values [dict get $layout vth]]]\n"
    append text ".control\nset num_threads=1\nset wr_vecnames\nset wr_singlescale\n"
    append text "$recovery\ndc temp 125 -40 -5\n"
    append text "wrdata $data [join [lrange [core_vectors $layout] 1 end]]\n"
    append text ".endc\n.end\n"
    return $text
}

# A deck's sweep; every vector must be there, numeric, and on the whole temperature grid
proc sizing::core_read {path layout} {
    set table [table $path [core_vectors $layout]]
    fit::sweep [dict get $table temp-sweep] [dict get $table [lindex [core_vectors $layout] 1]]
    return $table
}

proc sizing::core_voltage {table vdd layout node} {
    set count [llength [dict get $table temp-sweep]]
    switch -- $node {
        VDD {return [lrepeat $count [expr {double($vdd)}]]}
        VSS {return [lrepeat $count 0.0]}
    }
    return [dict get $table [dict get $layout nodes $node]]
}

# Vds (Vsd for a pfet) less 3 kT/q of every saturated device, over the sweep
proc sizing::core_margins {table vdd layout} {
    set three_vt [lmap temp [dict get $table temp-sweep] {
        expr {3 * $chain::boltzmann_over_q * ($temp + 273.15)}
    }]
    set margins {}
    foreach device [dict get $layout devices] {
        lassign $device label type drain source
        set high [core_voltage $table $vdd $layout [expr {$type eq "p" ? $source : $drain}]]
        set low [core_voltage $table $vdd $layout [expr {$type eq "p" ? $drain : $source}]]
        dict set margins $label [lmap a $high b $low v $three_vt {expr {$a - $b - $v}}]
    }
    return $margins
}

# Vds, Vov and Vds/Vov of R1's two halves over the sweep. A half with no overdrive is not in
# triode at all, so its ratio is infinite rather than a misleading negative number.
proc sizing::core_triode {table layout} {
    set vth [dict get $layout vth]
    foreach node {R M E2 G} {
        set [string tolower $node] [dict get $table [dict get $layout nodes $node]]
    }
    set halves {}
    dict set halves native vds [lmap a $r b $m {expr {$a - $b}}]
    dict set halves native vov [lmap a $g b $m t [dict get $table [dict get $vth native]] {
        expr {$a - $b - $t}
    }]
    dict set halves lvt vds [lmap a $m b $e2 {expr {$a - $b}}]
    dict set halves lvt vov [lmap a $m t [dict get $table [dict get $vth lvt]] {expr {$a - abs($t)}}]
    foreach half {native lvt} {
        dict set halves $half ratio [lmap vds [dict get $halves $half vds] vov [dict get $halves $half vov] {
            expr {$vov > 0 ? $vds / $vov : Inf}
        }]
    }
    return $halves
}

# The least or greatest of VALUES and the temperature where it falls; a tie goes to the colder point
proc sizing::core_extreme {which temps values} {
    if {$which ni {least greatest}} {
        error "sizing: no extreme \"$which\""
    }
    if {![llength $values] || [llength $temps] != [llength $values]} {
        error "sizing: [llength $temps] temperatures but [llength $values] values"
    }
    set best {}
    foreach temp $temps value $values {
        if {$best ne ""} {
            lassign $best held at
            set better [expr {$which eq "least" ? $value < $held : $value > $held}]
            if {!$better && !($value == $held && $temp < $at)} continue
        }
        set best [list $value $temp]
    }
    return $best
}

# Margins, R1's halves, the idle start-up devices and the node extremes over RUNS, a dict of
# corner/VDD to the sweep read at that condition
proc sizing::core_summary {layout runs} {
    set devices {}
    set least {}
    set triode {}
    set idle {}
    set highest {}
    set nodes {}
    dict for {condition table} $runs {
        lassign [split $condition /] corner vdd
        set temps [dict get $table temp-sweep]
        dict for {device values} [core_margins $table $vdd $layout] {
            lassign [core_extreme least $temps $values] low at
            dict set devices $device $condition [list $low $at]
            if {$least eq "" || $low < [lindex $least 0]} {
                set least [list $low $device $corner $vdd $at]
            }
        }
        dict for {half figures} [core_triode $table $layout] {
            dict set triode $half vov $condition [core_extreme least $temps [dict get $figures vov]]
            dict set triode $half ratio $condition [core_extreme greatest $temps [dict get $figures ratio]]
        }
        set su [dict get $table [dict get $layout nodes SU]]
        set overdrive [lmap a $su t [dict get $table [dict get $layout vth kick]] {expr {$a - $t}}]
        foreach {key values} [list su $su overdrive $overdrive] {
            lassign [core_extreme greatest $temps $values] high at
            dict set idle $key $condition [list $high $at]
            if {![dict exists $highest $key] || $high > [lindex [dict get $highest $key] 0]} {
                dict set highest $key [list $high $corner $vdd $at]
            }
        }
        dict for {node vector} [dict get $layout nodes] {
            lassign [core_extreme least $temps [dict get $table $vector]] low at
            if {![dict exists $nodes $node] || $low < [dict get $nodes $node low]} {
                dict set nodes $node low $low
                dict set nodes $node low_at [list $corner $vdd $at]
            }
            lassign [core_extreme greatest $temps [dict get $table $vector]] high at
            if {![dict exists $nodes $node high] || $high > [dict get $nodes $node high]} {
                dict set nodes $node high $high
                dict set nodes $node high_at [list $corner $vdd $at]
            }
        }
    }
    if {$least eq ""} {
        error "sizing: no runs of the CTAT core to sum up"
    }
    return [dict create conditions [dict keys $runs] devices $devices least $least \
        triode $triode idle $idle highest $highest nodes $nodes layout $layout]
}

proc sizing::core_headroom_step {out kit} {
    variable core_corners
    variable core_supplies
    variable core_cells
    check_corners $kit $core_corners
    set layout [core_layout [core_netlist $core_cells]]
    set folder [step_folder $out core_headroom]

    # one deck per corner and supply
    set jobs {}
    foreach vdd $core_supplies {
        foreach corner $core_corners {
            set deck core_headroom_${corner}_[string map {. p} $vdd]
            dict set jobs $deck [core_deck "CTAT core and start-up at $corner, VDD $vdd V" \
                $kit $corner $vdd $deck.data $layout]
        }
    }
    run_decks $folder $jobs

    set runs {}
    foreach vdd $core_supplies {
        foreach corner $core_corners {
            set deck core_headroom_${corner}_[string map {. p} $vdd]
            dict set runs $corner/$vdd [core_read [file join $folder $deck.data] $layout]
        }
    }
    set result [core_summary $layout $runs]
    return [dict create result $result section [core_headroom_section $result]]
}

proc sizing::core_cell {entry scale format} {
    lassign $entry value at
    if {$value == Inf} {
        return "no Vov ([format %.0f $at])"
    }
    return "[format $format [expr {$scale * $value}]] ([format %.0f $at])"
}

# The mirror outputs in a sentence, as "MA1, MB1 and MT1 are the mirror outputs onto G, GB and TB."
proc sizing::core_mirrors {mirrors} {
    set names [dict keys $mirrors]
    set drains [dict values $mirrors]
    if {[llength $names] == 1} {
        return "$names is the mirror output onto $drains."
    }
    set and {{items} {string cat [join [lrange $items 0 end-1] {, }] " and " [lindex $items end]}}
    return "[apply $and $names] are the mirror outputs onto [apply $and $drains]."
}

proc sizing::core_headroom_section {result} {
    variable core_vref
    set layout [dict get $result layout]
    set conditions [dict get $result conditions]
    set header "|[string repeat ---| [expr {[llength $conditions] + 1}]]"
    set lines {}
    lappend lines "## Headroom of the CTAT core"
    lappend lines ""
    lappend lines "The CTAT core (`rk_ctat`) and its start-up (`rk_startup`) run as exported from xschem,\
        with VREF held at $core_vref V by an ideal source and nothing else on BIAS. They run\
        at tt, ss, ff, sf and fs at 1.1 and 1.3 V, with the temperature swept from 125 down to -40 °C\
        in 5 °C steps. As for the chain, a saturated device's margin is its Vds (Vsd for a pfet)\
        less 3 kT/q, and the table gives the least margin over the sweep in mV with the temperature\
        where it falls. [core_mirrors [dict get $layout mirrors]] MLA1\
        and MLB1 are the amplifier's loads, MPA1 and MPB1 its input pair and MTT1 its tail. In the\
        start-up, the copy stack [dict get $layout stacks SD] from VDD to SD and the\
        pull-up stack [dict get $layout stacks SU] from VDD to SU each count as one device."
    lappend lines ""
    set least [dict get $result least]
    lappend lines "The least margin of all is [format %.0f [expr {1000 * [lindex $least 0]}]] mV\
        ([lindex $least 1] at [lindex $least 2], [lindex $least 3] V, [format %.0f [lindex $least 4]] °C)."
    set short {}
    dict for {device entries} [dict get $result devices] {
        set where [lmap condition $conditions {
            expr {[lindex [dict get $entries $condition] 0] < 0 ? $condition : [continue]}
        }]
        if {[llength $where]} {
            lappend short "$device ([join $where {, }])"
        }
    }
    if {[llength $short]} {
        set text "These fall short of 3 kT/q somewhere in the sweep: [join $short {, }]."
        if {[lsearch -glob $short {MLA1 *}] >= 0} {
            append text " MLA1 is diode connected, so its margin is its own Vsg less 3 kT/q."
        }
        lappend lines $text
    } else {
        lappend lines "Every margin holds at every corner, supply and temperature."
    }
    lappend lines ""
    lappend lines "| device | [join $conditions { | }] |"
    lappend lines $header
    dict for {device entries} [dict get $result devices] {
        set cells [lmap condition $conditions {core_cell [dict get $entries $condition] 1000 %.0f}]
        lappend lines "| $device | [join $cells { | }] |"
    }
    lappend lines ""
    set sinks [dict get $layout sinks]
    set kick [dict get $layout kick]
    lappend lines "The sense sinks $sinks and the kick device $kick are not saturated by design. Once\
        the core runs, the sinks are meant to hold SU close to VSS, so they sit in triode and $kick,\
        whose gate is SU, stays off. The table gives the highest V(SU) over the sweep, which is the\
        sinks' Vds and the Vgs of $kick, and the highest Vgs less Vth of $kick, both in mV."
    lassign [dict get $result highest su] su corner vdd temp
    lassign [dict get $result highest overdrive] overdrive kick_corner kick_vdd kick_temp
    set text "V(SU) is highest at $corner, $vdd V, [format %.0f $temp] °C ([format %.0f [expr {1000 * $su}]] mV)"
    if {$su > 3 * $chain::boltzmann_over_q * ($temp + 273.15)} {
        append text ", which is above 3 kT/q, so the sinks are not in triode there."
    } else {
        append text "."
    }
    if {$overdrive < 0} {
        append text " $kick stays at least [format %.0f [expr {-1000 * $overdrive}]] mV below its threshold everywhere."
    } else {
        append text " The Vgs of $kick exceeds its Vth by up to [format %.0f [expr {1000 * $overdrive}]] mV\
            ($kick_corner, $kick_vdd V, [format %.0f $kick_temp] °C), so it is not off everywhere."
    }
    lappend lines $text
    lappend lines ""
    lappend lines "| figure | [join $conditions { | }] |"
    lappend lines $header
    set idle [dict get $result idle]
    lappend lines "| V(SU) | [join [lmap c $conditions {core_cell [dict get $idle su $c] 1000 %.1f}] { | }] |"
    lappend lines "| $kick, Vgs less Vth | [join [lmap c $conditions {core_cell [dict get $idle overdrive $c] 1000 %.0f}] { | }] |"
    lappend lines ""
    set native [dict get $layout native]
    set lvt [dict get $layout lvt]
    lappend lines "R1 must stay in triode. Its native half $native runs from R to M with its gate on G,\
        and its lvt half $lvt runs from M to E2 with its gate on VSS and its well on M. We take the\
        native half's Vov as V(G) - V(M) less the Vth of its bottom unit [dict get $layout native_bottom],\
        and the lvt half's as V(M) less the magnitude of the Vth of [dict get $layout lvt_unit], both\
        as ngspice reports them at each point. A half is in triode while Vds/Vov stays below 1."
    lappend lines ""
    lappend lines "| half | [join $conditions { | }] |"
    lappend lines $header
    set triode [dict get $result triode]
    foreach {half name} [list native "native $native" lvt "lvt $lvt"] {
        lappend lines "| $name, least Vov (mV) | [join [lmap c $conditions {core_cell [dict get $triode $half vov $c] 1000 %.0f}] { | }] |"
        lappend lines "| $name, largest Vds/Vov | [join [lmap c $conditions {core_cell [dict get $triode $half ratio $c] 1 %.3f}] { | }] |"
    }
    lappend lines ""
    lappend lines "Every named node over all corners, supplies and temperatures:"
    lappend lines ""
    lappend lines "| node | lowest (V) | where | highest (V) | where |"
    lappend lines "|---|---|---|---|---|"
    dict for {node entry} [dict get $result nodes] {
        set where [lmap key {low_at high_at} {
            lassign [dict get $entry $key] corner vdd temp
            string cat "$corner, $vdd V, [format %.0f $temp] °C"
        }]
        lappend lines "| $node | [format %.3f [dict get $entry low]] | [lindex $where 0] |\
            [format %.3f [dict get $entry high]] | [lindex $where 1] |"
    }
    lappend lines ""
    lappend lines "Made by `tclsh sizing/run.tcl` through `sizing::core_headroom_step` (decks\
        `build/sizing/core_headroom/core_headroom_*.sp`)."
    lappend lines "Not run here: mismatch, the chain on BIAS and the averaging OTAs."
    return [join $lines \n]
}

# command line
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set options [sizing::options core_headroom [dict create -kit $sizing::kit \
        -out build/sizing -workers 4] $argv]
    sizing::run_step {sizing::core_headroom_step [file normalize [dict get $options -out]] \
        [dict get $options -kit]}
}
