# Sizing step: every MOS size of the blocks against the kit's model bins, from each device's own
# operating point in the kit's simulator mode

source [file join [file dirname [info script]] lib chain.tcl]
source [file join [file dirname [info script]] lib bins.tcl]

namespace eval sizing {
    variable bins_corners {tt ss ff sf fs}
    variable bins_temps {-40 27 125}
    variable bins_vdd 1.2
    variable bins_root [file normalize [file join [file dirname [info script]] ..]]
    variable bins_benches {ctat benches/rk_blocks/ctat.spice}
    # The chain runs as the sizing's chain decks do, whose cold divider carries picoamperes,
    # with their transient op where a point fails. The core runs at its bench's tolerances and
    # gmin stepping, which finds each point of its sweep.
    variable bins_options {
        chain {".options reltol=1e-6 seed=1 itl1=1000 gminsteps=100 gmin=1e-14 abstol=1e-15" 1}
        ctat {".options seed=1" 0}
    }
}

# The element lines of a bench deck: no title, kit library, control block or .end, with its
# includes made absolute
proc sizing::bench_netlist {path} {
    variable bins_root
    set full [file join $bins_root $path]
    if {![file isfile $full]} {
        error "sizing: no bench deck $full"
    }
    set handle [open $full]
    set lines [split [read $handle] \n]
    close $handle
    set kept {}
    set control 0
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $fields 0]]
        if {$first in {.control .endc}} {
            set control [expr {$first eq ".control"}]
            continue
        }
        if {$control || $first in {.lib .end}} continue
        if {$first in {.include .inc}} {
            lappend kept ".include [file join $bins_root [lindex $fields 1]]"
            continue
        }
        lappend kept $line
    }
    return [join $kept \n]
}

# The block netlists whose devices are tabled: the chain of SIZES on its ideal core, and the
# CTAT core with its start-up from their bench
proc sizing::bins_sources {sizes vdd} {
    variable bins_benches
    set sources [dict create chain "Vdd vdd 0 $vdd\n[circuit::chain $sizes [dict get $sizes chain subtract_after]]"]
    foreach {name path} $bins_benches {
        dict set sources $name ".param vdd=$vdd\n[bench_netlist $path]"
    }
    return $sources
}

# Every terminal node of the measured instances, ground left out
proc sizing::bins_nodes {instances} {
    set nodes {}
    foreach instance $instances {
        foreach terminal {d g s b} {
            set node [dict get $instance $terminal]
            if {$node ne "0" && $node ni $nodes} {
                lappend nodes $node
            }
        }
    }
    return $nodes
}

# The operating point follows the temperature down from 125 degC in 1 degC steps, as the chain
# benches do, so each temperature of the table is a point of the sweep. OPTIONS are the
# source's own options line and whether a failed point goes to the transient op.
proc sizing::bins_op_deck {title text kit corner options nodes data} {
    lassign $options options recover
    lassign [expr {$recover ? [circuit::op_recovery] : {"" ""}}] recovery_options recovery
    sizing::check_corners $kit [list $corner]
    set deck "* $title\n.lib [sizing::kit_library $kit] $corner\n"
    append deck "$options\n$recovery_options\n$text\n"
    append deck ".control\nset num_threads=1\nset wr_vecnames\nset wr_singlescale\n"
    append deck "$recovery\ndc temp 125 -40 -1\n"
    set vectors [lmap node $nodes {string cat v( $node )}]
    append deck "wrdata $data [join $vectors { }]\n"
    append deck ".endc\n.end\n"
    return $deck
}

# The terminal voltages of each instance at TEMP from the op sweep TABLE
proc sizing::bins_voltages {table instance temp} {
    set index -1
    foreach value [dict get $table temp-sweep] {
        incr index
        if {abs($value - $temp) < 1e-6} break
    }
    if {abs([lindex [dict get $table temp-sweep] $index] - $temp) >= 1e-6} {
        error "sizing: the op sweep has no point at $temp degC"
    }
    set result {}
    foreach terminal {d g s b} {
        set node [dict get $instance $terminal]
        dict set result $terminal [expr {$node eq "0" ? 0.0 : [lindex [dict get $table v($node)] $index]}]
    }
    return $result
}

# One deck of every measured instance and its neighbours in W and L at one corner and
# temperature. MEASURES is a list of {key instance voltages}; returns {deck names plan} where
# PLAN maps each current's name to {key variant w l}.
proc sizing::bins_device_deck {title kit corner temp measures} {
    set deck [sizing::preamble $title $kit $corner]
    append deck ".temp $temp\n"
    set names {}
    set plan {}
    set index 0
    foreach measure $measures {
        lassign $measure key instance voltages
        incr index
        set device [dict get $instance device]
        dict with voltages {
            set vds [expr {$d - $s}]
            if {abs($vds) < $bins::least_vds} {
                set sign [expr {[string index $device 0] eq "p" ? -1 : 1}]
                set d [expr {$s + $sign * $bins::least_vds}]
            }
            append deck "Vg$index g$index 0 $g\nVs$index s$index 0 $s\nVb$index b$index 0 $b\n"
        }
        foreach variant [bins::variants $kit $device [dict get $instance w] [dict get $instance l]] {
            lassign $variant name w l
            set source vd${index}_$name
            append deck "$source d${index}_$name 0 [dict get $voltages d]\n"
            append deck "X${index}_$name d${index}_$name g$index s$index b$index\
                [circuit::model $device] w=$w l=$l\n"
            lappend names $source
            dict set plan $source [list $key $name $w $l]
        }
    }
    append deck ".control\nset num_threads=1\nop\n"
    foreach name $names {
        append deck "print i($name)\n"
    }
    append deck ".endc\n.end\n"
    return [list $deck $names $plan]
}

proc sizing::bins_step {out kit sizes} {
    variable bins_corners
    variable bins_temps
    variable bins_vdd
    variable bins_options
    sizing::check_corners $kit $bins_corners
    set folder [sizing::step_folder $out bins]

    # the instances of each block, tied dummies left out
    set sources [bins_sources $sizes $bins_vdd]
    set instances {}
    set counted {}
    dict for {source text} $sources {
        set found [bins::flatten "* $source\n$text" $sizing::bins_root]
        if {![llength $found]} {
            error "sizing: the $source netlist holds no kit MOS device"
        }
        foreach instance $found {
            set key [bins::size_key $instance]
            dict set counted $key $source [expr {[dict exists $counted $key $source] ? [dict get $counted $key $source] + 1 : 1}]
            bins::variants $kit [dict get $instance device] [dict get $instance w] [dict get $instance l]
            if {![bins::dummy $instance]} {
                dict lappend instances $source $instance
            }
        }
    }

    # operating points
    set jobs {}
    dict for {source found} $instances {
        foreach corner $bins_corners {
            dict set jobs op_${source}_$corner [bins_op_deck "$source at $corner, VDD $bins_vdd V" \
                [dict get $sources $source] $kit $corner [dict get $bins_options $source] \
                [bins_nodes $found] op_${source}_$corner.data]
        }
    }
    sizing::run_decks $folder $jobs
    foreach corner $bins_corners {
        set table [sizing::table [file join $folder op_chain_$corner.data] {temp-sweep v(vrefdivider) v(half)}]
        chain::check_settled [dict create temp-sweep [dict get $table temp-sweep] \
            v(vref) [dict get $table v(vrefdivider)] v(half) [dict get $table v(half)]]
    }

    # each instance at its own voltages, alike ones once
    set jobs {}
    set plans {}
    foreach corner $bins_corners {
        foreach temp $bins_temps {
            set measures {}
            set seen {}
            dict for {source found} $instances {
                set nodes [bins_nodes $found]
                set table [sizing::table [file join $folder op_${source}_$corner.data] \
                    [concat temp-sweep [lmap node $nodes {string cat v( $node )}]]]
                foreach instance $found {
                    set voltages [bins_voltages $table $instance $temp]
                    set key [bins::size_key $instance]
                    set signature [list $key {*}[lmap {terminal value} $voltages {format %.5f $value}]]
                    if {$signature in $seen} continue
                    lappend seen $signature
                    lappend measures [list $key [dict merge $instance [dict create source $source]] $voltages]
                }
            }
            set name dev_${corner}_[string map {- m} $temp]
            lassign [bins_device_deck "block devices at $corner, $temp degC" $kit $corner $temp $measures] \
                deck names plan
            dict set jobs $name $deck
            dict set plans $name [list $corner $temp $names $plan $measures]
        }
    }
    set logs [sizing::run_decks $folder $jobs]

    # steps per size: the worst over instances, corners and temperatures, and the currents of
    # the instance with the worst step at 27 degC for the table
    set sizes_found {}
    dict for {name entry} $plans {
        lassign $entry corner temp names plan measures
        set currents [bins::read_currents [dict get $logs $name] $names]
        set by_instance {}
        dict for {source value} $currents {
            lassign [dict get $plan $source] key variant w l
            regexp {^vd(\d+)_} $source -> index
            dict set by_instance $index $variant [list $w $l $value]
            dict set by_instance $index key $key
        }
        dict for {index entries} $by_instance {
            set key [dict get $entries key]
            set entries [dict remove $entries key]
            set instance [lindex [lindex $measures [expr {$index - 1}]] 1]
            lassign [bins::size_steps $entries] w_step l_step
            lassign [bins::edges_at [bins::kit_bins $kit [dict get $instance device]] \
                [dict get $instance w] [dict get $instance l]] w_edges l_edges
            if {![llength $w_edges]} {
                set w_step ""
            }
            if {![llength $l_edges]} {
                set l_step ""
            }
            set step [expr {max([expr {$w_step eq "" ? 0 : $w_step}], [expr {$l_step eq "" ? 0 : $l_step}])}]
            set where [list $corner $temp [dict get $instance source] [dict get $instance path]]
            foreach {axis value} [list w_step $w_step l_step $l_step] {
                if {$value eq ""} continue
                if {![dict exists $sizes_found $key $axis] || $value > [lindex [dict get $sizes_found $key $axis] 0]} {
                    dict set sizes_found $key $axis [list $value {*}$where]
                }
            }
            if {$temp == 27} {
                if {![dict exists $sizes_found $key table $corner] || $step > [lindex [dict get $sizes_found $key table $corner] 0]} {
                    dict set sizes_found $key table $corner [list $step [dict get $instance path] $entries]
                }
            }
            dict set sizes_found $key device [dict get $instance device]
            dict set sizes_found $key w [dict get $instance w]
            dict set sizes_found $key l [dict get $instance l]
        }
    }
    foreach key [dict keys $counted] {
        if {![dict exists $sizes_found $key]} {
            error "sizing: no conducting instance of $key was measured"
        }
    }

    set result [dict create sizes $sizes_found counted $counted kit $kit]
    return [dict create result $result section [bins_section $result]]
}

proc sizing::bins_format_step {entry} {
    if {$entry eq ""} {
        return "no edge"
    }
    lassign $entry step corner temp source path
    return "[format %.2f $step] ($corner, $temp °C, $source [string toupper $path 0 0])"
}

proc sizing::bins_section {result} {
    variable bins_corners
    variable bins_vdd
    set kit [dict get $result kit]
    set found [dict get $result sizes]
    set lines {}
    lappend lines "## Model bins"
    lappend lines ""
    lappend lines "The kit's combined models split each MOS device into bins of W and L, and a size on an\
        edge takes whichever bin the simulator mode picks. Every run of this report and of signoff is\
        in the kit's mode (ngbehavior=hsa, from the kit's spinit). Each device of the chain (on its\
        ideal core, at the sizes below) and of the CTAT core with its start-up (`benches/rk_blocks/ctat.spice`)\
        was run at $bins_vdd V from 125 °C down to -40 °C in 1 °C steps at each corner. Each\
        instance was then run alone with the terminal voltages of its own operating point at -40, 27\
        and 125 °C, at the drawn size and one grid ($bins::grid um) narrower, wider, shorter and\
        longer. The step is the second difference of the logarithm of the current scaled by L/W\
        over the three points of an axis, given as a ratio less one, so a jump between two bins at\
        the drawn size shows and the size's own smooth change cancels. It is taken on an axis\
        whose drawn value sits on an edge between two bins; an axis inside a bin, or at the kit's\
        smallest W or L where no bin lies beyond, has no edge to jump. Tied\
        dummies carry no current and are left out, and a device under [expr {1000 * $bins::least_vds}] mV\
        of Vds (the nulling element) is run at that Vds. A size whose step exceeds $bins::limit_pct % moves inside a bin."
    lappend lines ""
    lappend lines "| device | W/L (um) | instances | bin W range (um) | bin L range (um) | on an edge | largest W step (%) | largest L step (%) | within $bins::limit_pct % |"
    lappend lines "|---|---|---|---|---|---|---|---|---|"
    foreach key [lsort [dict keys $found]] {
        set entry [dict get $found $key]
        set device [dict get $entry device]
        set w [dict get $entry w]
        set l [dict get $entry l]
        set bins [bins::kit_bins $kit $device]
        set holding [bins::holding $bins $w $l]
        set w_ranges [lsort -unique [lmap bin $holding {format "%g to %g" [lindex $bin 3] [lindex $bin 4]}]]
        set l_ranges [lsort -unique [lmap bin $holding {format "%g to %g" [lindex $bin 1] [lindex $bin 2]}]]
        lassign [bins::edges_at $bins $w $l] w_edges l_edges
        set edges [concat [lmap edge $w_edges {string cat "W " $edge}] [lmap edge $l_edges {string cat "L " $edge}]]
        set count [join [lmap {source number} [dict get $result counted $key] {string cat $number " in " $source}] ", "]
        set w_step [expr {[dict exists $entry w_step] ? [dict get $entry w_step] : ""}]
        set l_step [expr {[dict exists $entry l_step] ? [dict get $entry l_step] : ""}]
        set ok [expr {[bins::within [lindex $w_step 0]] && [bins::within [lindex $l_step 0]] ? "yes" : "no"}]
        lappend lines "| $device | [format %g/%g $w $l] | $count | [join $w_ranges {, }] | [join $l_ranges {, }] |\
            [expr {[llength $edges] ? [join $edges {, }] : "none"}] | [bins_format_step $w_step] | [bins_format_step $l_step] | $ok |"
    }
    lappend lines ""
    lappend lines "Drain currents at 27 °C of the instance with the largest step at each corner (nA; a dash\
        where no bin holds the neighbour):"
    lappend lines ""
    lappend lines "| device W/L (um) | corner | instance | drawn | W - $bins::grid | W + $bins::grid | L - $bins::grid | L + $bins::grid |"
    lappend lines "|---|---|---|---|---|---|---|---|"
    foreach key [lsort [dict keys $found]] {
        foreach corner $bins_corners {
            if {![dict exists $found $key table $corner]} continue
            lassign [dict get $found $key table $corner] step path entries
            set cells {}
            foreach variant {drawn w_minus w_plus l_minus l_plus} {
                lappend cells [expr {[dict exists $entries $variant] ? [format %.4g [expr {1e9 * abs([lindex [dict get $entries $variant] 2])}]] : "-"}]
            }
            lappend lines "| $key | $corner | [string toupper $path 0 0] | [join $cells { | }] |"
        }
    }
    lappend lines ""
    lappend lines "Made by `tclsh sizing/bins.tcl` or `tclsh sizing/run.tcl` (decks `build/sizing/bins/*.sp`)."
    return [join $lines \n]
}

# command line
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set options [sizing::options bins [dict create -kit sky130A -sizes sizing/sizes.tcl \
        -out build/sizing -workers 4] $argv]
    set sizes_file [dict get $options -sizes]
    if {![file isfile $sizes_file]} {
        puts stderr "bins: no sizes file $sizes_file"
        exit 1
    }
    source $sizes_file
    sizing::run_step {sizing::bins_step [file normalize [dict get $options -out]] \
        [dict get $options -kit] $sizes}
}
