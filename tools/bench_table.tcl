#!/usr/bin/env tclsh
# Runs every renkit bench at every corner and writes doc/primitive_benches.md

source [file join [file dirname [info script]] figures.tcl]
cd [file normalize [file join [file dirname [info script]] ..]]

set config signoff/renkit.toml
set page doc/primitive_benches.md
set runs build/bench_table

set wanted {
    pair   {offset_mv n_slope offset_ratio}
    mirror {ratio ratio_error_pct}
    pnp    {veb1_mv dveb_mv vt_ln8_mv dveb_ratio n_slope dveb_n_ratio}
    mim    {c_pf c_hand_pf c_ratio}
    triode {r_kohm hand_kohm r_ratio_min r_ratio_max vov_n_min vov_p_min vds_vov_max}
}
set formats {
    offset_mv %.2f n_slope %.4f offset_ratio %.4f ratio %.6f ratio_error_pct %.2g
    veb1_mv %.1f dveb_mv %.2f vt_ln8_mv %.2f dveb_ratio %.4f dveb_n_ratio %.4f
    c_pf %.4f c_hand_pf %.4f c_ratio %.4f
    r_kohm %.1f hand_kohm %.1f r_ratio_min %.3f r_ratio_max %.3f vov_n_min %.3f vov_p_min %.3f vds_vov_max %.3g
}

proc fail {message} {
    puts stderr "bench_table: $message"
    exit 1
}

# The [[TABLE]] sections of a TOML file as a list of dicts. Only the plain
# "key = value" lines that our configurations use are read.
proc toml_tables {path table} {
    if {![file isfile $path]} {
        fail "no file $path"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set tables {}
    set current ""
    foreach line $lines {
        set line [string trim $line]
        if {[regexp {^\[\[\s*([\w.]+)\s*\]\]} $line -> name]} {
            if {$current ne ""} {lappend tables $entry}
            set current [expr {$name eq $table ? $name : ""}]
            set entry {}
        } elseif {[string match {\[*} $line]} {
            if {$current ne ""} {lappend tables $entry}
            set current ""
        } elseif {$current ne "" && [regexp {^(\w+)\s*=\s*(.*?)\s*(#.*)?$} $line -> key value]} {
            dict set entry $key [string trim $value {"}]
        }
    }
    if {$current ne ""} {lappend tables $entry}
    return $tables
}

proc top_key {path key} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp -line "^$key\\s*=\\s*\"(\[^\"\]*)\"" $text -> value]} {
        fail "$path has no $key"
    }
    return $value
}

# A .param of a deck, for the bias column
proc deck_param {deck name} {
    set handle [open $deck]
    set text [read $handle]
    close $handle
    if {![regexp -line -nocase "^\\.param\\s.*\\m$name=(\\S+)" $text -> value]} {
        fail "$deck has no .param $name"
    }
    return $value
}

# options
set schematic 0
set chosen {}
foreach argument $argv {
    switch -glob -- $argument {
        --schematic {set schematic 1}
        --config=* {set config [string range $argument 9 end]}
        -* {
            puts stderr "usage: tclsh tools/bench_table.tcl \[--schematic\] \[--config=TOML\] \[BENCH ...\]"
            exit 2
        }
        default {lappend chosen $argument}
    }
}

# benches, rows and corners
set benches [toml_tables $config bench]
set rows [toml_tables $config spec]
set corners [toml_tables [top_key $config include] corner]
if {![llength $benches]} {fail "$config lists no bench"}
if {![llength $corners]} {fail "[top_key $config include] lists no corner"}

set decks {}
foreach bench $benches {
    dict set decks [dict get $bench name] [dict get $bench deck]
}
if {![llength $chosen]} {
    set chosen [dict keys $decks]
}

# Each bench is read for the figures of its rows, and a pair or mirror for the rest of its table.
set plan {}
foreach name $chosen {
    if {![dict exists $decks $name]} {
        fail "$config has no bench $name"
    }
    if {![file isfile [dict get $decks $name]]} {
        fail "bench $name: no deck [dict get $decks $name]"
    }
    set figures {}
    set benchrows {}
    foreach row $rows {
        if {[string match "$name.*" [dict get $row figure]]} {
            lappend figures [lindex [split [dict get $row figure] .] 1]
            lappend benchrows $row
        }
    }
    if {![llength $benchrows]} {
        fail "no row of $config reads bench $name"
    }
    set kind [lindex [split $name _] 0]
    if {[dict exists $wanted $kind]} {
        set figures [lsort -unique [concat $figures [dict get $wanted $kind]]]
    }
    dict set plan $name [dict create figures $figures rows $benchrows]
}

set results {}
set missed {}
file mkdir $runs
dict for {name bench} $plan {
    foreach corner $corners {
        set cornername [dict get $corner name]
        set out $runs/$name-$cornername
        set command [list signoff sim $config $name --corner $cornername -j 1 --out $out]
        if {$schematic} {lappend command --schematic}
        puts "running: $command"
        set code [catch {exec {*}$command 2>@1} output options]
        set handle [open $out.txt w]
        puts $handle $output
        close $handle
        if {$code && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            fail "signoff did not run: $output"
        }

        # signoff's own summary of the run and of its rows
        if {![regexp -line "^$name \[^:\]*: (.*)\$" $output -> summary]
                || ![regexp {^\w+=\S+(, \w+=\S+)*$} $summary]} {
            fail "the run of $name at $cornername failed; see $out.txt"
        }
        if {[regexp -line {^Not a sign-off\. Schematic of} $output]} {
            set netlist schematic
        } elseif {[regexp -line {^Not a sign-off\. Extracted netlists} $output]} {
            set netlist "extracted layout"
        } else {
            fail "signoff did not say which netlist it ran at $cornername; see $out.txt"
        }
        set statuses {}
        set run_missed 0
        foreach row [dict get $bench rows] {
            set rowname [dict get $row name]
            if {![regexp -line "^row $rowname, (\[^:\]+):" $output -> status]} {
                fail "signoff printed no status of row $rowname at $cornername; see $out.txt"
            }
            if {[string match missed* $status]} {
                lappend missed "$rowname at $cornername"
                set run_missed 1
            } elseif {![string match met* $status]} {
                fail "row $rowname is \"$status\" at $cornername; see $out.txt"
            }
            lappend statuses $status
        }
        if {$code && !$run_missed} {
            fail "signoff failed $name at $cornername with its rows met; see $out.txt"
        }

        # One log per point of the rows' at = {...}; a folder is named CORNER or CORNER_KEY_VALUE
        set logs [glob -nocomplain $out/spec/$name/*/run.log]
        if {![llength $logs]} {
            fail "no ngspice log of $name at $cornername under $out/spec/$name"
        }
        set points {}
        foreach log $logs {
            set folder [file tail [file dirname $log]]
            if {$folder eq $cornername} {
                lappend points [list "" 0 $log]
            } elseif {[regexp "^[string map {. \\.} $cornername]_(\[a-z\]+)_(-?\[0-9.\]+)\$" $folder -> key value]} {
                lappend points [list "$key=$value" $value $log]
            } else {
                fail "unexpected run folder $folder of $name at $cornername"
            }
        }
        foreach point [lsort -real -index 1 $points] {
            lassign $point label value log
            if {[catch {figures::read $log [dict get $bench figures]} figures]} {
                fail $figures
            }
            set key [expr {$label eq "" ? $cornername : "$cornername, $label"}]
            dict set results $name $key [dict create figures $figures \
                status [join $statuses {, }] netlist $netlist]
        }
    }
}

# page
proc cell_of {rows bench} {
    foreach row $rows {
        if {[string match "$bench.*" [dict get $row figure]]} {return [dict get $row cell]}
    }
}

proc limits_of {row} {
    set unit [expr {[dict exists $row unit] ? " [dict get $row unit]" : ""}]
    if {[dict exists $row min] && [dict exists $row max]} {
        return "[dict get $row min] to [dict get $row max]$unit"
    } elseif {[dict exists $row max]} {
        return "at most [dict get $row max]$unit"
    }
    return "at least [dict get $row min]$unit"
}

set netlists {}
dict for {name byCorner} $results {
    dict for {cornername result} $byCorner {
        dict set netlists [dict get $result netlist] 1
    }
}
set netlists [join [dict keys $netlists] " and "]
set made [join [list tclsh tools/bench_table.tcl {*}$argv]]

set text {}
lappend text "<!-- Generated by tools/bench_table.tcl from signoff sim runs; do not edit. -->"
lappend text "# Primitive benches" ""
lappend text "Every matched primitive has a testbench under `benches/renkit/` that prints its figures\
    as `name = value`. Signoff runs it at each corner of the primitive library and holds one row\
    to its limits. The figures below were simulated on the $netlists netlists."
lappend text "" "| row | figure | limits |" "|---|---|---|"
dict for {name bench} $plan {
    foreach row [dict get $bench rows] {
        lappend text "| [dict get $row name] | `[dict get $row figure]` | [limits_of $row] |"
    }
}
lappend text "" "| corner | process | VDD (V) | temperature (C) |" "|---|---|---|---|"
foreach corner $corners {
    lappend text "| [dict get $corner name] | [dict get $corner process] | [dict get $corner vdd] | [dict get $corner temp] |"
}

# One line for each bench and corner, with the bias read from the deck
proc table_lines {results pattern rows decks bias figures formats} {
    set lines {}
    dict for {name byCorner} $results {
        if {![string match $pattern $name]} continue
        set value [expr {$bias eq "" ? "" : [deck_param [dict get $decks $name] $bias]}]
        dict for {cornername result} $byCorner {
            set cells [list [cell_of $rows $name] $cornername]
            if {$bias ne ""} {lappend cells $value}
            foreach figure $figures {
                set number [dict get $result figures $figure]
                if {[dict exists $formats $figure]} {
                    set number [format [dict get $formats $figure] $number]
                }
                lappend cells $number
            }
            lappend cells [dict get $result status]
            lappend lines "| [join $cells { | }] |"
        }
    }
    return $lines
}

set lines [table_lines $results pair_* $rows $decks ibias {offset_mv n_slope offset_ratio} $formats]
if {[llength $lines]} {
    lappend text "" "## Pairs" ""
    lappend text "Each side of the pair carries the same current ibias, and a gate loop in the testbench holds\
        both drains at VDD/2. The gate offset V(GB) - V(GA) is compared with n VT ln N. The slope\
        factor n comes from one pfet_01v8_lvt unit in the same deck, as d(VSG)/d(ln I) at the geometric\
        mean of the unit currents of the two sides, and VT is taken at the run's temperature."
    lappend text "" "| cell | corner | ibias | offset (mV) | n | offset / (n VT ln N) | row |" "|---|---|---|---|---|---|---|"
    lappend text {*}$lines
}

set lines [table_lines $results mirror_* $rows $decks iin {ratio ratio_error_pct} $formats]
if {[llength $lines]} {
    lappend text "" "## Mirrors" ""
    lappend text "A current iin flows into IN, and an ideal source holds OUT at V(IN), so both sides see the\
        same drain voltage. The ratio is the output current over iin, and its error is taken against K\
        as an absolute value in percent."
    lappend text "" "| cell | corner | iin | Iout / Iin | error (%) | row |" "|---|---|---|---|---|---|"
    lappend text {*}$lines
    if {$netlists eq "schematic"} {
        lappend text "" "On the schematic both sides are the same kit device at the same voltages, so the error\
            there is only numerical. The row is meant for the extracted layout."
    }
}

set lines [table_lines $results pnp_* $rows $decks ibias {veb1_mv dveb_mv vt_ln8_mv dveb_ratio n_slope dveb_n_ratio} $formats]
if {[llength $lines]} {
    lappend text "" "## PNP arrays" ""
    lappend text "D1 carries ibias and each of the eight D2 units ibias/8, with base and collector at 0 V as in\
        the bandgap core. dVEB = VEB(D1) - VEB(D2) is compared with VT ln 8 at the run's temperature.\
        n is the slope of VEB against ln I of one kit unit in the same deck, at the geometric mean of\
        the two unit currents."
    lappend text "" "| cell | corner | ibias | VEB(D1) (mV) | dVEB (mV) | VT ln 8 (mV) | dVEB / (VT ln 8) | n | dVEB / (n VT ln 8) | row |" \
        "|---|---|---|---|---|---|---|---|---|---|"
    lappend text {*}$lines
}

set lines [table_lines $results mim_* $rows $decks "" {c_pf c_hand_pf c_ratio} $formats]
if {[llength $lines]} {
    lappend text "" "## MIM caps" ""
    lappend text "An AC source drives TOP and the current into the source that holds BOT gives the capacitance\
        from plate to plate, so wiring capacitance to the substrate stays out of it. The hand value is\
        2 fF/um2 times (w + dw)(l + dw) for each plate, with dw = 0.15 um, which is the plate area plus\
        the model's perimeter term."
    lappend text "" "| cell | corner | C (pF) | hand (pF) | ratio | row |" "|---|---|---|---|---|---|"
    lappend text {*}$lines
}

set lines [table_lines $results triode_* $rows $decks "" {r_kohm hand_kohm r_ratio_min r_ratio_max vov_n_min vov_p_min vds_vov_max} $formats]
if {[llength $lines]} {
    lappend text "" "## Triode stacks" ""
    lappend text "VT ln 8 at the run's temperature is put across P and N, centred on a common mode swept from\
        0.45 to 0.8 V in 0.05 V steps. The native's gate is 0.3 V above M and the pfet's gate at VSS.\
        The hand value of each half is its string's L / (W u Cox (VGS - VTH)), with VTH from a kit device\
        in the bench at the string's source-end bias and u from the model card's u0 and ute. R and the\
        hand value are at 0.6 V. The ratio, the least overdrive of each half and the largest\
        Vds / (VGS - VTH) are over the sweep. A half below threshold reads a ratio of 0 and a\
        Vds / (VGS - VTH) of 1000."
    lappend text "" "| cell | corner | R (kohm) | hand (kohm) | least ratio | largest ratio | least Vov native (V) | least Vov pfet (V) | largest Vds / Vov | rows |" \
        "|---|---|---|---|---|---|---|---|---|---|"
    lappend text {*}$lines
}

dict for {name bench} $plan {
    if {[dict exists $wanted [lindex [split $name _] 0]]} continue
    set figures [dict get $bench figures]
    lappend text "" "## Bench $name" ""
    lappend text "| cell | corner | [join $figures { | }] | row |" "|---|---|[string repeat ---| [llength $figures]]---|"
    lappend text {*}[table_lines $results $name $rows $decks "" $figures $formats]
}

lappend text "" "## How this page is made" ""
lappend text "The page was written by `$made`. It ran\
    `signoff sim $config BENCH --corner CORNER -j 1[expr {$schematic ? { --schematic} : {}}]` once\
    for each bench and corner, one run at a time, and read the figures from each run's ngspice log\
    with `tools/figures.tcl`. The logs are kept under `$runs/`. These runs are not a sign-off."

file mkdir [file dirname $page]
set handle [open $page w]
puts $handle [join $text \n]
close $handle
puts "wrote $page"

if {[llength $missed]} {
    fail "rows missed: [join $missed {, }]"
}
