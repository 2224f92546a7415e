#!/usr/bin/env tclsh
# Writes xschem/rk_ptat_stage.sch from the stage sizes in sizing/sizes.tcl, under RENKIT_VIEWS
# when that is set

foreach part {write_schematics.tcl ../sizing/lib/circuit.tcl} {
    if {[catch {source [file join [file dirname [file normalize [info script]]] $part]} message]} {
        puts stderr "write_stage: $message"
        exit 1
    }
}

namespace eval stage {
    variable cell rk_ptat_stage
    variable ports {VDD VSS IN FB OUT BIAS}
    variable sizes_file sizing/sizes.tcl
}

proc stage::read_sizes {} {
    variable sizes_file
    set path [file join $::views::root $sizes_file]
    if {![file readable $path]} {
        error "write_stage: the stage sizes $sizes_file are missing or unreadable"
    }
    if {[catch {source $path} message]} {
        error "write_stage: cannot read $sizes_file: $message"
    }
    if {![info exists sizes] || [catch {dict get $sizes stage} stage]} {
        error "write_stage: $sizes_file sets no sizes with a stage"
    }
    return $stage
}

# One unit of a kit device, named NAME
proc stage::unit {name model w l pins} {
    return [list $name sky130_fd_pr/$model.sym "L=$l W=$w nf=1 mult=1 model=$model spiceprefix=X" $pins]
}

# COUNT units of one kit device, each its own instance
proc stage::units {prefix count model w l pins} {
    set result {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend result [unit $prefix$index $model $w $l $pins]
    }
    return $result
}

# Rows of the schematic, top row first, as in circuit::stage
proc stage::rows {sizes} {
    variable sizes_file
    if {[circuit::cascode_place $sizes] ne "amplifier"} {
        error "write_stage: the schematic has its native cascode on the amplifier, and $sizes_file puts it on the mirror"
    }
    set tail_model [circuit::require $sizes {tail model}]
    set tail_w [circuit::length $sizes {tail w}]
    set tail_l [circuit::length $sizes {tail l}]
    set amplifier_model [circuit::require $sizes {amplifier model}]
    set cascode_model [circuit::require $sizes {cascode model}]

    set supply [concat \
        [units Mtail [circuit::count $sizes {tail units}] $tail_model $tail_w $tail_l \
            {D S G BIAS S VDD B VDD}] \
        [units Mload [circuit::count $sizes {load units}] $tail_model {*}[circuit::load_unit $sizes] \
            {D OUT G BIAS S VDD B VDD}]]
    set input [list \
        [views::cell Xpair rk_diffpair.sym rk_stage_pair {GA IN GB FB DA DA DB DB S S B S}] \
        [views::cell Xmiller rk_mimcap.sym rk_stage_miller {TOP MZ BOT OUT}]]
    lappend input {*}[units Mcascode [circuit::count $sizes {cascode units}] $cascode_model \
        [circuit::length $sizes {cascode w}] [circuit::length $sizes {cascode l}] \
        {D OUT G VSS S X B VSS}]
    set sink [list [views::cell Xmirror rk_mirror.sym rk_stage_mirror {IN DB OUT DA S VSS B VSS}] \
        [views::cell Xmirrorcap rk_mimcap.sym rk_stage_mirror_cap {TOP DB BOT VSS}]]
    lappend sink {*}[units Mamplifier [circuit::count $sizes {amplifier units}] $amplifier_model \
        [circuit::length $sizes {amplifier w}] [circuit::length $sizes {amplifier l}] \
        {D X G DA S VSS B VSS}]
    return [list $supply $input $sink [nulling $sizes]]
}

# The nulling element from DA to the Miller cap and its replica, as in circuit::nulling
proc stage::nulling {sizes} {
    set model [circuit::require $sizes {nulling model}]
    set w [circuit::length $sizes {nulling w}]
    set l [circuit::length $sizes {nulling l}]
    set result [units Mnull [circuit::count $sizes {nulling units}] $model $w $l {D DA G NG S MZ B VSS}]
    lappend result {*}[units Mnsource 1 [circuit::require $sizes {tail model}] \
        [circuit::length $sizes {nulling source_w}] [circuit::length $sizes {nulling source_l}] \
        {D NG G BIAS S VDD B VDD}]
    lappend result {*}[units Mnreplica [circuit::count $sizes {nulling replica}] $model $w $l \
        {D NG G NG S Y B VSS}]
    set level_model [circuit::require $sizes {amplifier model}]
    set level_w [circuit::length $sizes {nulling level_w}]
    set level_l [circuit::length $sizes {amplifier l}]
    foreach unit [circuit::string_units nlevel VSS Y {*}[circuit::level_strings $sizes]] {
        lassign $unit suffix lower upper
        lappend result [unit Mnlevel$suffix $level_model $level_w $level_l [list D $lower G Y S $upper B VSS]]
    }
    return $result
}

proc stage::schematic {sizes} {
    variable cell
    variable ports
    variable sizes_file
    set ::views::labels 0

    foreach key {ma sa mb sb} {
        set $key [circuit::count $sizes [list pair $key]]
    }
    set summary [format "pair rk_stage_pair (N = %g), mirror rk_stage_mirror (K = %d/%d) with\
        rk_stage_mirror_cap (%g pF) on its diode, %d tail, %d load, %d amplifier and %d native\
        cascode units, Miller rk_stage_miller (%g pF) behind a nulling element of %d\
        nfet_01v8_lvt unit" \
        [expr {double($mb) * $sa / ($ma * $sb)}] \
        [circuit::count $sizes {mirror a}] [circuit::count $sizes {mirror b}] \
        [circuit::length $sizes {mirror_cap c}] \
        [circuit::count $sizes {tail units}] [circuit::count $sizes {load units}] \
        [circuit::count $sizes {amplifier units}] [circuit::count $sizes {cascode units}] \
        [circuit::length $sizes {miller c}] [circuit::count $sizes {nulling units}]]

    set body {}
    lappend body [views::text 0 -160 0.5 $cell]
    lappend body [views::text 0 -120 0.3 "sizes from $sizes_file: $summary"]
    set index 0
    foreach port $ports {
        set x [expr {80 + 120 * $index}]
        lappend body [views::instance devices/iopin.sym $x -60 0 0 "name=p[incr index] lab=$port"]
    }

    # Our symbols are wider than a kit device with its stubs, hence the wider pitch
    set y 200
    foreach row [rows $sizes] {
        set x 140
        foreach instance $row {
            lappend body {*}[views::device $instance $x $y]
            incr x 440
        }
        incr y 300
    }

    set note "* Generated by xschem/write_stage.tcl from the stage sizes in $sizes_file.\n* Rerun the sizing or edit the writer, then run make views; do not edit this file."
    set header [list "v \{$::views::version\n$note\n\}" "G \{\}" "K \{\}" "V \{\}" "S \{\}" "E \{\}"]
    return [join [concat $header $body] \n]\n
}

proc stage::write {} {
    variable cell
    set text [schematic [read_sizes]]

    views::save $cell $text
}

views::main [info script] stage::write
