#!/usr/bin/env tclsh
# Writes xschem/rk_ctat.sch and xschem/rk_startup.sch from sizing/ctat_sizes.tcl, under RENKIT_VIEWS when set

foreach part {write_schematics.tcl ../sizing/lib/circuit.tcl} {
    if {[catch {source [file join [file dirname [file normalize [info script]]] $part]} message]} {
        puts stderr "write_ctat: $message"
        exit 1
    }
}

namespace eval ctat {
    variable sizes_file sizing/ctat_sizes.tcl
    variable ports {
        rk_ctat {VDD VSS VREF VCTAT BIAS}
        rk_startup {VDD VSS BIAS}
    }
}

proc ctat::read_sizes {} {
    variable sizes_file
    set path [file join $::views::root $sizes_file]
    if {[info exists ::env(RENKIT_CTAT_SIZES)]} {
        set path $::env(RENKIT_CTAT_SIZES)
    }
    if {![file readable $path]} {
        error "write_ctat: the core sizes $path are missing or unreadable"
    }
    if {[catch {source $path} message]} {
        error "write_ctat: cannot read $path: $message"
    }
    if {![info exists ctat_sizes]} {
        error "write_ctat: $path sets no ctat_sizes"
    }
    return $ctat_sizes
}

proc ctat::device {name model w l pins} {
    return [list $name sky130_fd_pr/$model.sym "L=$l W=$w nf=1 mult=1 model=$model spiceprefix=X" $pins]
}

# COUNT parallel units, each its own instance
proc ctat::parallel {prefix count sizes path drain gate source body} {
    set model [circuit::require $sizes [concat $path model]]
    set w [circuit::length $sizes [concat $path w]]
    set l [circuit::length $sizes [concat $path l]]
    set result {}
    for {set unit 1} {$unit <= $count} {incr unit} {
        lappend result [device $prefix$unit $model $w $l [list D $drain G $gate S $source B $body]]
    }
    return $result
}

# COUNT units in series from TOP to BOTTOM on one gate; the body is BODY, or each unit's own
# source when BODY is "source"
proc ctat::series {prefix count sizes path top gate bottom body} {
    set model [circuit::require $sizes [concat $path model]]
    set w [circuit::length $sizes [concat $path w]]
    set l [circuit::length $sizes [concat $path l]]
    set result {}
    set upper $top
    for {set unit 1} {$unit <= $count} {incr unit} {
        set lower [expr {$unit == $count ? $bottom : "${prefix}_$unit"}]
        set well [expr {$body eq "source" ? $lower : $body}]
        lappend result [device $prefix$unit $model $w $l [list D $upper G $gate S $lower B $well]]
        set upper $lower
    }
    return $result
}

# Rows of rk_ctat, top row first. Branch A feeds D1 through the replica string, and branch B
# feeds R1 through an equal string, so both mirror outputs sit at the same drain voltage.
proc ctat::core_rows {sizes} {
    set branch [circuit::count $sizes {mirror branch}]
    set mirror [concat \
        [parallel MA $branch $sizes mirror G BIAS VDD VDD] \
        [parallel MB $branch $sizes mirror GB BIAS VDD VDD] \
        [parallel MT [circuit::count $sizes {mirror tail}] $sizes mirror TB BIAS VDD VDD]]

    # amplifier: pair on R and VCTAT, load diode on the R side, output BIAS
    set pair [circuit::count $sizes {amplifier pair series}]
    set amplifier [concat \
        [parallel MLA 1 $sizes {amplifier load} DA DA VDD VDD] \
        [parallel MLB 1 $sizes {amplifier load} BIAS DA VDD VDD] \
        [series MPA $pair $sizes {amplifier pair} DA R TS VSS] \
        [series MPB $pair $sizes {amplifier pair} BIAS VCTAT TS VSS] \
        [parallel MTD 1 $sizes {amplifier tail} TB TB VSS VSS] \
        [parallel MTT 1 $sizes {amplifier tail} TS TB VSS VSS]]

    # R1: the native half from R to M, the lvt half from M to E2 in a well on M
    set resistor [concat \
        [series MN [circuit::count $sizes {native series}] $sizes native R G M VSS] \
        [parallel MP [circuit::count $sizes {pfet units}] $sizes pfet E2 VSS M M]]

    # replica of the native half on branch A, and its twin on branch B
    set strings [circuit::count $sizes {replica series}]
    set replica [concat \
        [series MR $strings $sizes replica G G VCTAT VSS] \
        [series MH $strings $sizes replica GB GB R VSS]]

    set fixed [list \
        [views::cell XQ rk_pnp_array.sym [circuit::require $sizes {pnp cell}] {E1 VCTAT E2 E2 B VSS C VSS}] \
        [views::cell XC rk_mimcap.sym [circuit::require $sizes {compensation cell}] {TOP BIAS BOT VDD}]]
    return [list $mirror $amplifier $resistor $replica $fixed]
}

# Rows of rk_startup: a copy of the core current holds SU low; with no core current the long
# pull-up lifts SU and the kick device pulls BIAS down
proc ctat::startup_rows {sizes} {
    set copy [series MS [circuit::count $sizes {startup copy series}] $sizes mirror VDD BIAS SD VDD]
    set sense [concat \
        [parallel MSD 1 $sizes {startup sense} SD SD VSS VSS] \
        [parallel MSM [circuit::count $sizes {startup sense ratio}] $sizes {startup sense} SU SD VSS VSS]]
    set pullup [series MU [circuit::count $sizes {startup pullup series}] $sizes {startup pullup} VDD VSS SU VDD]
    set kick [parallel MK 1 $sizes {startup kick} BIAS SU VSS VSS]
    return [list $copy $sense $pullup $kick]
}

proc ctat::schematic {cell rows summary} {
    variable ports
    variable sizes_file
    set ::views::labels 0

    set body {}
    lappend body [views::text 0 -160 0.5 $cell]
    lappend body [views::text 0 -120 0.3 "sizes from $sizes_file: $summary"]
    set index 0
    foreach port [dict get $ports $cell] {
        set x [expr {80 + 120 * $index}]
        lappend body [views::instance devices/iopin.sym $x -60 0 0 "name=p[incr index] lab=$port"]
    }

    # Kit devices sit at the pitch of the stage writer; our symbols need the wider column
    set y 200
    foreach row $rows {
        set x 140
        foreach instance $row {
            lappend body {*}[views::device $instance $x $y]
            incr x [expr {[string match rk_* [lindex $instance 1]] ? 440 : 320}]
        }
        incr y 300
    }

    set note "* Generated by xschem/write_ctat.tcl from the core sizes in $sizes_file.\n* Edit the sizes or the writer and run make views, not this file."
    set header [list "v \{$::views::version\n$note\n\}" "G \{\}" "K \{\}" "V \{\}" "S \{\}" "E \{\}"]
    return [join [concat $header $body] \n]\n
}

proc ctat::summary {sizes} {
    return [format "PNP %s, mirror %s %g/%g um with %d units a branch, native R1 %d x %g/%g um,\
        lvt R1 %d x %g/%g um, replica %d x %g/%g um" \
        [circuit::require $sizes {pnp cell}] [circuit::require $sizes {mirror model}] \
        [circuit::length $sizes {mirror w}] [circuit::length $sizes {mirror l}] \
        [circuit::count $sizes {mirror branch}] \
        [circuit::count $sizes {native series}] [circuit::length $sizes {native w}] \
        [circuit::length $sizes {native l}] \
        [circuit::count $sizes {pfet units}] [circuit::length $sizes {pfet w}] \
        [circuit::length $sizes {pfet l}] \
        [circuit::count $sizes {replica series}] [circuit::length $sizes {replica w}] \
        [circuit::length $sizes {replica l}]]
}

proc ctat::write {} {
    set sizes [read_sizes]
    set texts [dict create \
        rk_ctat [schematic rk_ctat [core_rows $sizes] [summary $sizes]] \
        rk_startup [schematic rk_startup [startup_rows $sizes] \
            "copy of [circuit::count $sizes {startup copy series}] mirror units in series,\
            sense ratio [circuit::count $sizes {startup sense ratio}],\
            pull-up of [circuit::count $sizes {startup pullup series}] long pfets"]]

    dict for {cell text} $texts {
        views::save $cell $text
    }
}

views::main [info script] ctat::write
