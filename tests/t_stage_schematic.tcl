# The PTAT stage's exported netlist against circuit::stage of the sizing study

source sizing/lib/circuit.tcl

namespace eval stage_test {
    variable cell rk_ptat_stage
    variable labels {s da db x mz ng y}
    # the nets inside the level copy's strings, named as circuit::strings names them
    variable string_nets {nlevel_*}
    variable mim sky130_fd_pr__cap_mim_m3_1
    variable terminals {d g s b}
}

proc stage_test::read {path} {
    if {![file isfile $path] || [catch {open $path} handle]} {
        error "stage: no netlist $path"
    }
    set text [::read $handle]
    close $handle
    return $text
}

# Subcircuits of some netlists as name -> {ports lines}, continuation lines joined, in lower case
proc stage_test::subcircuits {paths} {
    set result {}
    foreach path $paths {
        set lines {}
        foreach line [split [string tolower [read $path]] \n] {
            if {[string index $line 0] eq "+" && [llength $lines]} {
                lset lines end "[lindex $lines end] [string range $line 1 end]"
            } else {
                lappend lines $line
            }
        }
        set inside {}
        foreach line $lines {
            set words [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $line =]]
            set first [lindex $words 0]
            if {$first eq "" || [string index $first 0] eq "*"} continue
            switch -glob -- $first {
                .subckt {
                    set inside [lindex $words 1]
                    if {[dict exists $result $inside]} {
                        error "stage: $path defines $inside a second time"
                    }
                    dict set result $inside [list [lrange $words 2 end] {}]
                }
                .ends {set inside {}}
                x* {
                    if {$inside eq ""} {error "stage: $path has \"$line\" outside a subcircuit"}
                    set entry [dict get $result $inside]
                    lset entry 1 end+1 $words
                    dict set result $inside $entry
                }
                default {error "stage: $path has a line that is no subcircuit instance: \"$line\""}
            }
        }
        if {$inside ne ""} {error "stage: $path has no .ends for $inside"}
    }
    return $result
}

# Kit devices of a subcircuit, flattened, as {model w l nets}. Nets inside a placed cell are
# named INSTANCE/NET.
proc stage_test::flatten {subcircuits name {map {}} {prefix {}}} {
    if {![dict exists $subcircuits $name]} {
        error "stage: no subcircuit $name among the netlists"
    }
    lassign [dict get $subcircuits $name] ports lines
    set devices {}
    foreach words $lines {
        set positional {}
        set parameters {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] < 0} {
                lappend positional $word
            } else {
                dict set parameters {*}[split $word =]
            }
        }
        if {[dict exists $parameters m] && [dict get $parameters m] != 1} {
            error "stage: [lindex $words 0] in $name carries m=[dict get $parameters m]"
        }
        set nets {}
        foreach net [lrange $positional 0 end-1] {
            if {[dict exists $map $net]} {
                lappend nets [dict get $map $net]
            } else {
                lappend nets $prefix$net
            }
        }
        set model [lindex $positional end]
        if {[string match sky130_fd_pr__* $model]} {
            foreach key {w l} {
                if {![dict exists $parameters $key] || ![string is double -strict [dict get $parameters $key]]} {
                    error "stage: [lindex $words 0] in $name has no number for $key"
                }
            }
            lappend devices [list $model [format %g [dict get $parameters w]] \
                [format %g [dict get $parameters l]] $nets]
            continue
        }
        if {![dict exists $subcircuits $model]} {
            error "stage: no subcircuit $model among the netlists, for [lindex $words 0] in $name"
        }
        set inner [lindex [dict get $subcircuits $model] 0]
        if {[llength $inner] != [llength $nets]} {
            error "stage: [lindex $words 0] in $name gives [llength $nets] nets to $model, which has [llength $inner] ports"
        }
        set down {}
        foreach port $inner net $nets {
            dict set down $port $net
        }
        lappend devices {*}[flatten $subcircuits $model $down $prefix[lindex $words 0]/]
    }
    return $devices
}

# Device counts by model, W, L and nets. Ports map to circuit::stage's ports in order, the
# labelled nets keep their names, and a net inside a string is named by what it touches.
proc stage_test::tally {subcircuits name names} {
    variable labels
    variable string_nets
    variable mim
    variable terminals
    set ports [lindex [dict get $subcircuits $name] 0]
    if {[llength $ports] != [llength $names]} {
        error "stage: $name has ports \"$ports\", circuit::stage has \"$names\""
    }
    set map {}
    foreach port $ports want $names {
        dict set map $port $want
    }
    foreach label $labels {
        dict set map $label $label
    }

    # dummies have every terminal on one net
    set devices {}
    foreach device [flatten $subcircuits $name] {
        if {[llength [lsort -unique [lindex $device 3]]] > 1} {lappend devices $device}
    }

    set touches {}
    foreach device $devices {
        lassign $device model w l nets
        foreach net $nets terminal [expr {$model eq $mim ? {top bot} : $terminals}] {
            if {![dict exists $map $net]} {dict lappend touches $net [string range $model 14 end].$terminal}
        }
    }
    dict for {net touched} $touches {
        set in_string 0
        foreach pattern $string_nets {
            if {[string match $pattern $net]} {set in_string 1}
        }
        if {[string first / $net] < 0 && $name ne "circuit" && !$in_string} {
            error "stage: $name has a net $net that is neither a port nor one of [join $labels {, }]"
        }
        dict set map $net "internal([join [lsort $touched] +])"
    }

    set counts {}
    set capacitors {}
    set area 0.0
    foreach device $devices {
        lassign $device model w l nets
        set nets [lmap net $nets {dict get $map $net}]
        if {$model eq $mim} {
            dict incr capacitors [lsort $nets]
            set area [expr {$area + $w * $l}]
        } else {
            dict incr counts "[string range $model 14 end] W=$w L=$l on $nets"
        }
    }
    return [list $counts $capacitors $area]
}

proc stage_test::sizes {} {
    return [apply {{} {
        source sizing/sizes.tcl
        return [dict get $sizes stage]
    }}]
}

# Compares a stage netlist and the cells' netlists with circuit::stage at the committed sizes
proc stage_test::compare {stage cells} {
    variable cell
    set text [circuit::stage $cell [sizes]]
    set path [file join [scratch stage_circuit] circuit.spice]
    set handle [open $path w]
    puts $handle [string map [list ".subckt $cell" ".subckt circuit" ".ends $cell" ".ends"] $text]
    close $handle
    set circuit [subcircuits [list $path]]
    set netlist [subcircuits [concat [list $stage] $cells]]

    lassign [tally $circuit circuit [lindex [dict get $circuit circuit] 0]] want_counts want_caps want_area
    lassign [tally $netlist $cell [lindex [dict get $circuit circuit] 0]] got_counts got_caps got_area

    set differences {}
    foreach key [lsort -unique [concat [dict keys $want_counts] [dict keys $got_counts]]] {
        set got [expr {[dict exists $got_counts $key] ? [dict get $got_counts $key] : 0}]
        set wanted [expr {[dict exists $want_counts $key] ? [dict get $want_counts $key] : 0}]
        if {$got != $wanted} {
            lappend differences "$key: $got in the netlist, $wanted in circuit::stage"
        }
    }
    if {[lsort [dict keys $got_caps]] ne [lsort [dict keys $want_caps]]} {
        lappend differences "MIM on [join [dict keys $got_caps] {, }] in the netlist, on [join [dict keys $want_caps] {, }] in circuit::stage"
    }
    if {$want_area <= 0 || abs($got_area / $want_area - 1) > 0.05} {
        lappend differences [format "MIM plates of %.1f um2 in the netlist, %.1f um2 in circuit::stage" $got_area $want_area]
    }
    if {[llength $differences]} {
        error "stage: $stage differs from circuit::stage: [join $differences {; }]"
    }
    return [tcl::mathop::+ {*}[dict values $got_counts]]
}

proc stage_test::cells {} {
    return [lsort [glob -nocomplain cells/rk_stage_*.spice]]
}

test "stage: the committed netlists agree with circuit::stage" {
    set sizes [stage_test::sizes]
    set want 0
    foreach key {{tail units} {load units} {amplifier units} {cascode units} {mirror a} {mirror b}} {
        incr want [circuit::count $sizes $key]
    }
    foreach side {a b} {
        incr want [expr {[circuit::count $sizes [list pair m$side]] * [circuit::count $sizes [list pair s$side]]}]
    }
    # nulling element, its replica, the bias copy and the level copy's units
    lassign [circuit::level_strings $sizes] strings series
    incr want [expr {[circuit::count $sizes {nulling units}] + [circuit::count $sizes {nulling replica}] + 1 \
        + $strings * $series}]
    expect_equal [stage_test::compare cells/rk_ptat_stage.spice [stage_test::cells]] $want "transistors"
}

set amplifier_units [circuit::count [stage_test::sizes] {amplifier units}]
foreach {case pattern} [list \
    amplifier_missing "*nfet_01v8_lvt W=* L=* on x da vss vss: [expr {$amplifier_units - 1}] in the netlist, $amplifier_units in circuit::stage*" \
    inputs_swapped    "*pfet_01v8_lvt W=* L=* on da fb s s: * in the netlist, 0 in circuit::stage*" \
    cascode_gate      "*nfet_03v3_nvt W=* L=* on out x x vss: 1 in the netlist, 0 in circuit::stage*"] {
    test "stage: a netlist with $case fails" [list expect_error $pattern \
        [list stage_test::compare tests/cases/stage_$case.spice [stage_test::cells]]]
}

test "stage: a net outside the labels and the level strings' names fails" {
    expect_error "*has a net levelmid that is neither a port nor one of*" \
        {stage_test::compare tests/cases/stage_level_net_renamed.spice [stage_test::cells]}
}

test "stage: a missing netlist fails" {
    expect_error "*no netlist tests/cases/stage_none.spice*" \
        {stage_test::compare tests/cases/stage_none.spice [stage_test::cells]}
}

test "stage: a netlist without its cells fails" {
    expect_error "*no subcircuit rk_stage_*" {stage_test::compare cells/rk_ptat_stage.spice {}}
}

test "stage: a schematic that places rk_ptat_stage.sym netlists it as the stage" {
    set dir [scratch stage_parent]
    file mkdir $::env(HOME)/.xschem
    exec sh -c "cd $dir && timeout 120 xschem --rcfile [file normalize xschem/xschemrc] -n -s -q -x -o $dir -N parent.spice --tcl 'set top_is_subckt 1; set lvs_netlist 1; set undo_type memory' [file normalize tests/cases/stage_parent.sch] >xschem.log 2>&1"
    set lines {}
    foreach line [split [stage_test::read $dir/parent.spice] \n] {
        if {[string match X* $line]} {lappend lines $line}
    }
    expect_equal $lines [list "X1 vdd vss in out out bias rk_ptat_stage"] "netlist lines"
}
