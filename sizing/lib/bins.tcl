# Model bins of the kit's MOS devices, the block netlists' device sizes, and the current step
# between a size and its neighbours one grid away

source [file join [file dirname [info script]] ngspice.tcl]

namespace eval bins {
    variable grid 0.005
    variable limit_pct 1.0
    # a device at less drain-source voltage than this is measured at it, so that its current
    # stands for its channel conductance (the Miller cap's nulling element sits at zero Vds)
    variable least_vds 0.01
    variable mos_devices {nfet_01v8 pfet_01v8 nfet_01v8_lvt pfet_01v8_lvt pfet_01v8_hvt nfet_03v3_nvt nfet_05v0_nvt
        nfet_g5v0d10v5 pfet_g5v0d10v5}
    variable kit_prefix sky130_fd_pr__
}

# Every bin of DEVICE in KIT's combined models, as a list of {name lmin lmax wmin wmax} in um
proc bins::kit_bins {kit device} {
    variable cache
    if {[info exists cache($kit,$device)]} {
        return $cache($kit,$device)
    }
    sizing::kit_library $kit
    set path [file join $::env(PDK_ROOT) $kit libs.tech combined continuous models_fet.spice]
    if {![file isfile $path]} {
        error "bins: no model file $path"
    }
    set handle [open $path]
    set text [string map {"\n+" " "} [read $handle]]
    close $handle
    set start [string first "\n.subckt  sky130_fd_pr__$device " $text]
    if {$start < 0} {
        set start [string first "\n.subckt sky130_fd_pr__$device " $text]
    }
    if {$start < 0} {
        error "bins: kit $kit has no MOS device $device"
    }
    set end [string first "\n.ends sky130_fd_pr__$device" $text $start]
    if {$end < 0} {
        error "bins: the subcircuit of $device in $path has no end"
    }
    set result {}
    foreach line [split [string range $text $start $end] \n] {
        if {![regexp {^\.model\s+(\S+)\s+[np]mos\s} $line -> name]} continue
        set bin [list $name]
        foreach key {lmin lmax wmin wmax} {
            if {![regexp "\\m$key\\s*=\\s*(\\S+)" $line -> value] || ![string is double -strict $value]} {
                error "bins: model $name of $device gives no $key"
            }
            lappend bin [expr {$value * 1e6}]
        }
        lappend result $bin
    }
    if {![llength $result]} {
        error "bins: $device in $path has no binned model"
    }
    set cache($kit,$device) $result
    return $result
}

# Whether LOW <= VALUE <= HIGH within a thousandth of a grid
proc bins::inside {value low high} {
    return [expr {$value >= $low - 5e-6 && $value <= $high + 5e-6}]
}

proc bins::on {value edge} {
    return [expr {abs($value - $edge) <= 5e-6}]
}

# The bins that hold W and L, edges included
proc bins::holding {bins w l} {
    set found {}
    foreach bin $bins {
        lassign $bin name lmin lmax wmin wmax
        if {[inside $l $lmin $lmax] && [inside $w $wmin $wmax]} {
            lappend found $bin
        }
    }
    return $found
}

# The edges between two bins that W and L sit on, as {w_edges l_edges}. The kit's smallest or
# largest W or L is no such edge, because no bin lies beyond it.
proc bins::edges_at {bins w l} {
    set holding [holding $bins $w $l]
    set result {}
    foreach {axis value low high} [list w $w 3 4 l $l 1 2] {
        set edges {}
        foreach bin $holding {
            foreach index [list $low $high] {
                set edge [lindex $bin $index]
                if {![on $value $edge]} continue
                set ranges [lsort -unique [lmap other $holding {lrange $other $low $high}]]
                if {[llength $ranges] > 1 && [format %g $edge] ni $edges} {
                    lappend edges [format %g $edge]
                }
            }
        }
        lappend result $edges
    }
    return $result
}

# The drawn size and its neighbours one grid away in W and in L that some bin holds, as a list
# of {variant w l}. A size that no bin holds is an error.
proc bins::variants {kit device w l} {
    variable grid
    set bins [kit_bins $kit $device]
    if {![llength [holding $bins $w $l]]} {
        error "bins: $device W/L $w/$l um lies outside every bin of the kit"
    }
    set result [list [list drawn $w $l]]
    foreach {variant vw vl} [list w_minus [expr {$w - $grid}] $l w_plus [expr {$w + $grid}] $l \
            l_minus $w [expr {$l - $grid}] l_plus $w [expr {$l + $grid}]] {
        if {[llength [holding $bins $vw $vl]]} {
            lappend result [list $variant [format %.3f $vw] [format %.3f $vl]]
        }
    }
    return $result
}

# The jump between the two bins at an edge, in %, from the currents just below and just above
# it and at the drawn size, each scaled by L/W. The size's own smooth change cancels in the
# second difference of the logarithms, and the two sides given in either order give the same
# figure. A pure jump of a factor r between the bins gives (r - 1) in %.
proc bins::step {below drawn above} {
    foreach value [list $below $drawn $above] {
        if {![string is double -strict $value] || $value != $value} {
            error "bins: a current \"$value\" is not a number"
        }
        if {$value == 0} {
            error "bins: a current of zero has no step"
        }
    }
    set difference [expr {log(abs($below)) + log(abs($above)) - 2 * log(abs($drawn))}]
    return [expr {100.0 * (exp(abs($difference)) - 1)}]
}

# The step in W and in L of one instance. CURRENTS is a dict of variant (drawn, w_minus,
# w_plus, l_minus, l_plus) to {w l current}; an axis with a neighbour missing (the kit's
# smallest W or L) has no step, given as "".
proc bins::size_steps {currents} {
    if {![dict exists $currents drawn]} {
        error "bins: no current at the drawn size"
    }
    set scaled {}
    dict for {variant entry} $currents {
        lassign $entry w l current
        dict set scaled $variant [expr {$current * $l / $w}]
    }
    set result {}
    foreach axis {w l} {
        if {[dict exists $scaled ${axis}_minus] && [dict exists $scaled ${axis}_plus]} {
            lappend result [step [dict get $scaled ${axis}_minus] [dict get $scaled drawn] \
                [dict get $scaled ${axis}_plus]]
        } else {
            lappend result ""
        }
    }
    return $result
}

proc bins::within {step} {
    variable limit_pct
    return [expr {$step eq "" || $step <= $limit_pct}]
}

# The currents printed by a device deck: "print" lines of i(NAME) = VALUE. Every name in NAMES
# must be there exactly once with a finite number.
proc bins::read_currents {path names} {
    if {![file isfile $path]} {
        error "bins: no device run log $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set found {}
    foreach line [split $text \n] {
        if {![regexp {^\s*i\(([^)]+)\)\s*=\s*(\S+)\s*$} $line -> name value]} continue
        set name [string tolower $name]
        if {![regexp $figures::number $value] || ![figures::finite $value]} {
            error "bins: $path gives i($name) as \"$value\", not a number"
        }
        if {[dict exists $found $name]} {
            error "bins: $path prints i($name) twice"
        }
        dict set found $name [expr {double($value)}]
    }
    set result {}
    foreach name $names {
        set key [string tolower $name]
        if {![dict exists $found $key]} {
            error "bins: $path printed no current i($key)"
        }
        dict set result $name [dict get $found $key]
    }
    return $result
}

# Kit MOS instances of a deck after every subcircuit of the deck and of its .include files
# is expanded, with node names as ngspice gives them: a list of dicts with path, device, w,
# l and the nodes d g s b. Includes are read relative to ROOT.
proc bins::flatten {text root} {
    variable kit_prefix
    variable mos_devices
    set subcircuits {}
    set top {}
    read_netlist $text $root subcircuits top
    set found {}
    expand $top {} {} $subcircuits found 0
    return $found
}

proc bins::read_netlist {text root subcircuits_name top_name} {
    upvar 1 $subcircuits_name subcircuits $top_name top
    set lines [split [string map {"\n+" " "} [string map {"\r" ""} $text]] \n]
    set current ""
    foreach line [lrange $lines 1 end] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set fields [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $fields 0]]
        if {$first eq ".control"} {
            set current .control
            continue
        }
        if {$current eq ".control"} {
            if {$first eq ".endc"} {
                set current ""
            }
            continue
        }
        switch -- $first {
            .include - .inc {
                set path [string trim [lindex $fields 1] {"'}]
                if {[file pathtype $path] ne "absolute"} {
                    set path [file join $root $path]
                }
                if {![file isfile $path]} {
                    error "bins: the include $path does not exist"
                }
                set handle [open $path]
                read_netlist "*\n[read $handle]" $root subcircuits top
                close $handle
            }
            .subckt {
                set current [string tolower [lindex $fields 1]]
                set ports {}
                foreach field [lrange $fields 2 end] {
                    if {[string first = $field] >= 0} break
                    lappend ports [string tolower $field]
                }
                dict set subcircuits $current [dict create ports $ports lines {}]
            }
            .ends {
                set current ""
            }
            default {
                if {[string index $first 0] ne "x"} continue
                if {$current eq ""} {
                    lappend top $fields
                } else {
                    dict with subcircuits $current {
                        lappend lines $fields
                    }
                }
            }
        }
    }
}

# One X line: its name, nodes, subcircuit and parameters (lower case)
proc bins::instance {fields} {
    set name [string tolower [lindex $fields 0]]
    set rest [lrange $fields 1 end]
    set parameters {}
    set positional {}
    foreach field $rest {
        if {[regexp {^([^=]+)=(.+)$} $field -> key value]} {
            dict set parameters [string tolower $key] $value
        } else {
            lappend positional [string tolower $field]
        }
    }
    if {[llength $positional] < 2} {
        error "bins: instance $name names no subcircuit"
    }
    return [list $name [lrange $positional 0 end-1] [lindex $positional end] $parameters]
}

proc bins::expand {lines prefix map subcircuits found_name depth} {
    variable kit_prefix
    variable mos_devices
    upvar 1 $found_name found
    if {$depth > 20} {
        error "bins: subcircuits nest more than 20 deep under $prefix"
    }
    foreach fields $lines {
        lassign [instance $fields] name nodes model parameters
        set nodes [lmap node $nodes {
            if {[dict exists $map $node]} {
                dict get $map $node
            } elseif {$node eq "0" || $prefix eq ""} {
                set node
            } else {
                string cat $prefix $node
            }
        }]
        if {[string match $kit_prefix* $model]} {
            set device [string range $model [string length $kit_prefix] end]
            if {$device ni $mos_devices} continue
            if {[llength $nodes] != 4} {
                error "bins: $prefix$name has [llength $nodes] nodes, not four"
            }
            foreach key {w l} {
                if {![dict exists $parameters $key] || ![string is double -strict [dict get $parameters $key]]} {
                    error "bins: $prefix$name gives no plain number for $key"
                }
            }
            lappend found [dict create path $prefix$name device $device \
                w [expr {double([dict get $parameters w])}] l [expr {double([dict get $parameters l])}] \
                d [lindex $nodes 0] g [lindex $nodes 1] s [lindex $nodes 2] b [lindex $nodes 3]]
        } elseif {[dict exists $subcircuits $model]} {
            set ports [dict get $subcircuits $model ports]
            if {[llength $ports] != [llength $nodes]} {
                error "bins: $prefix$name gives [llength $nodes] nodes to $model, which has [llength $ports]"
            }
            set inner {}
            foreach port $ports node $nodes {
                dict set inner $port $node
            }
            expand [dict get $subcircuits $model lines] $prefix$name. $inner $subcircuits found [expr {$depth + 1}]
        } else {
            error "bins: $prefix$name uses $model, which is neither a kit device nor a subcircuit of the deck"
        }
    }
}

# Whether an instance is a tied dummy: every terminal on one node
proc bins::dummy {instance} {
    set d [dict get $instance d]
    foreach terminal {g s b} {
        if {[dict get $instance $terminal] ne $d} {
            return 0
        }
    }
    return 1
}

# The size label of an instance, e.g. nfet_01v8_lvt 4/1
proc bins::size_key {instance} {
    return [format "%s %g/%g" [dict get $instance device] [dict get $instance w] [dict get $instance l]]
}
