# Headroom of the CTAT core (sizing/core_headroom.tcl) on hand tables, without ngspice

source sizing/core_headroom.tcl

namespace eval core_headroom {
    variable layout [sizing::core_layout [sizing::core_netlist $sizing::core_cells]]
    variable native [dict get $layout vth native]
    variable lvt [dict get $layout vth lvt]
    variable kick [dict get $layout vth kick]

    # a running core at 1.1 V, in volts; nets not named here sit at 0.45 V
    variable point [dict create $native -0.1 $lvt 0.3 $kick 0.45]
    dict for {node vector} [dict get $layout nodes] {
        dict set point $vector 0.45
    }
    foreach {node value} {VCTAT 0.6 R 0.6 M 0.5 E2 0.49 G 0.8 TS 0.2 DA 0.7 BIAS 0.7 SD 0.4 SU 0.005} {
        dict set point [dict get $layout nodes $node] $value
    }
}

# The vector of a named net
proc core_headroom::net {node} {
    variable layout
    return [dict get $layout nodes $node]
}

# A sweep over TEMPS with every vector at its value in the point, but for CHANGES, a dict of
# vector to one value a temperature
proc core_headroom::table {temps {changes {}}} {
    variable point
    set table [dict create temp-sweep $temps]
    dict for {vector value} $point {
        dict set table $vector [lrepeat [llength $temps] $value]
    }
    dict for {vector values} $changes {
        dict set table $vector $values
    }
    return $table
}

# The table as ngspice's wrdata writes it, with one column's name or one field replaced
proc core_headroom::write {path table {rename {}} {row -1} {column {}} {field {}}} {
    set names [dict keys $table]
    set header [lmap name $names {expr {[dict exists $rename $name] ? [dict get $rename $name] : $name}}]
    set lines [list [join $header { }]]
    set count [llength [dict get $table temp-sweep]]
    for {set index 0} {$index < $count} {incr index} {
        set fields {}
        foreach name $names {
            set value [lindex [dict get $table $name] $index]
            lappend fields [expr {$index == $row && $name eq $column ? $field : $value}]
        }
        lappend lines [join $fields { }]
    }
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

proc core_headroom::grid {} {
    set temps {}
    for {set temp 125} {$temp >= -40} {incr temp -5} {
        lappend temps $temp
    }
    return $temps
}

# 3 kT/q at -40 degC is 3 x 8.617e-5 V/K x 233.15 K = 60.27 mV
test "core headroom: a device 0.3 mV either side of 3 kT/q at -40 degC" {
    set changes [list [core_headroom::net TS] 0.0600 [core_headroom::net SD] 0.0606 \
        [core_headroom::net DA] 1.0394 [core_headroom::net BIAS] 1.0400]
    dict for {unit drain} [dict get $core_headroom::layout mirrors] {
        dict set changes [core_headroom::net $drain] 1.0394
    }
    set margins [sizing::core_margins [core_headroom::table {-40} $changes] 1.1 $core_headroom::layout]
    expect_near [lindex [dict get $margins MTT1] 0] -0.000274 0.000001 "MTT1, nfet just under"
    expect_near [lindex [dict get $margins MSD1] 0] 0.000326 0.000001 "MSD1, nfet just over"
    expect_near [lindex [dict get $margins MLA1] 0] 0.000326 0.000001 "MLA1, pfet just over"
    expect_near [lindex [dict get $margins MLB1] 0] -0.000274 0.000001 "MLB1, pfet just under"
    dict for {unit drain} [dict get $core_headroom::layout mirrors] {
        expect_near [lindex [dict get $margins $unit] 0] 0.000326 0.000001 "mirror output $unit"
    }
    # the copy stack takes all of VDD - V(SD), and the pair runs from its drain to TS
    set copy [dict get $core_headroom::layout stacks SD]
    expect_near [lindex [dict get $margins $copy] 0] [expr {1.1 - 0.0606 - 0.060274}] 0.000001 \
        "copy stack"
    expect_near [lindex [dict get $margins MPB1] 0] [expr {1.04 - 0.06 - 0.060274}] 0.000001 \
        "MPB1, from BIAS to TS"
}

test "core headroom: Vov and Vds/Vov of both halves of R1, either sign of the pfet Vth" {
    set table [core_headroom::table {27}]
    set halves [sizing::core_triode $table $core_headroom::layout]
    # native: 0.8 - 0.5 + 0.1 = 0.4 V against 0.1 V, lvt: 0.5 - 0.3 = 0.2 V against 0.01 V
    expect_near [lindex [dict get $halves native vov] 0] 0.4 1e-9 "native Vov"
    expect_near [lindex [dict get $halves native ratio] 0] 0.25 1e-9 "native Vds/Vov"
    expect_near [lindex [dict get $halves lvt vov] 0] 0.2 1e-9 "lvt Vov"
    expect_near [lindex [dict get $halves lvt ratio] 0] 0.05 1e-9 "lvt Vds/Vov"
    set table [core_headroom::table {27} [list $core_headroom::lvt -0.3]]
    expect_near [lindex [dict get [sizing::core_triode $table $core_headroom::layout] lvt ratio] 0] \
        0.05 1e-9 "lvt Vds/Vov with a negative Vth"
    # no overdrive at all, so no ratio
    set table [core_headroom::table {27} [list $core_headroom::lvt -0.6]]
    set halves [sizing::core_triode $table $core_headroom::layout]
    expect_near [lindex [dict get $halves lvt vov] 0] -0.1 1e-9 "lvt Vov below threshold"
    expect_equal [lindex [dict get $halves lvt ratio] 0] Inf "lvt Vds/Vov below threshold"
}

test "core headroom: the least and greatest point, unequal values in both orders" {
    expect_equal [sizing::core_extreme least {-40 125} {0.2 0.1}] {0.1 125} "least, second"
    expect_equal [sizing::core_extreme least {-40 125} {0.1 0.2}] {0.1 -40} "least, first"
    expect_equal [sizing::core_extreme greatest {-40 125} {0.2 0.1}] {0.2 -40} "greatest, first"
    expect_equal [sizing::core_extreme greatest {-40 125} {0.1 0.2}] {0.2 125} "greatest, second"
    expect_equal [sizing::core_extreme least {125 -40} {0.1 0.1}] {0.1 -40} "tie"
    expect_error "*2 temperatures but 1 values*" {sizing::core_extreme least {-40 125} {0.1}}
}

test "core headroom: the least margin and a node's extremes over two runs, in both orders" {
    foreach {first second want} {0.15 0.12 ss/1.1 0.12 0.15 tt/1.1} {
        set runs [dict create \
            tt/1.1 [core_headroom::table {125 -40} [list [core_headroom::net TS] [list 0.3 $first]]] \
            ss/1.1 [core_headroom::table {125 -40} [list [core_headroom::net TS] [list 0.3 $second]]]]
        set result [sizing::core_summary $core_headroom::layout $runs]
        lassign [dict get $result least] margin device corner vdd temp
        expect_equal "$device $corner/$vdd $temp" "MTT1 $want -40" "least margin ($first, $second)"
        expect_near $margin [expr {min($first, $second) - 0.060274}] 0.000001 "its value"
        set node [dict get $result nodes TS]
        expect_equal [dict get $node low_at] "[lindex [split $want /] 0] 1.1 -40" "lowest TS"
        expect_near [dict get $node high] 0.3 1e-9 "highest TS"
    }
    expect_equal [sizing::core_cell {Inf 125} 1 %.3f] "no Vov (125)" "a ratio with no overdrive"
}

test "core headroom: V(SU) and the kick device's Vgs less Vth, highest in both orders" {
    foreach {first second want} {0.02 0.01 tt/1.1 0.01 0.02 ss/1.1} {
        set runs [dict create \
            tt/1.1 [core_headroom::table {125 -40} [list [core_headroom::net SU] [list 0.005 $first]]] \
            ss/1.1 [core_headroom::table {125 -40} [list [core_headroom::net SU] [list 0.005 $second]]]]
        set result [sizing::core_summary $core_headroom::layout $runs]
        lassign [dict get $result highest su] su corner vdd temp
        expect_equal "$corner/$vdd $temp" "$want -40" "highest V(SU) ($first, $second)"
        expect_near $su 0.02 1e-9 "its value"
        lassign [dict get $result highest overdrive] overdrive corner
        expect_near $overdrive [expr {0.02 - 0.45}] 1e-9 "highest Vgs less Vth"
        expect_equal $corner/1.1 $want "where"
        expect_equal [dict get $result idle su tt/1.1] [list $first -40] "V(SU) at tt"
    }
}

test "core headroom: a missing column, a garbled number and a missing point are refused" {
    set folder [scratch core_headroom_read]
    set table [core_headroom::table [core_headroom::grid]]
    set good [core_headroom::write [file join $folder good.data] $table]
    expect_equal [dict get [sizing::core_read $good $core_headroom::layout] v(xctat.ts)] \
        [lrepeat 34 0.2] "a whole sweep"
    set path [core_headroom::write [file join $folder column.data] $table {v(xctat.ts) v(xctat.tx)}]
    expect_error "*has no column v(xctat.ts)*" {sizing::core_read $path $core_headroom::layout}
    set path [core_headroom::write [file join $folder garbled.data] $table {} 5 v(xctat.da) 0.7x1]
    expect_error "*line 7: v(xctat.da) is not a number: \"0.7x1\"*" \
        {sizing::core_read $path $core_headroom::layout}
    set short [core_headroom::table [lrange [core_headroom::grid] 0 end-1]]
    set path [core_headroom::write [file join $folder short.data] $short]
    expect_error "*misses -40 degC*" {sizing::core_read $path $core_headroom::layout}
    expect_error "*no output file*" \
        {sizing::core_read [file join $folder none.data] $core_headroom::layout}
}

test "core headroom: kit nokit and corner zz are refused with no deck written" {
    set out [scratch core_headroom_refused]
    expect_error "*no kit nokit*" {sizing::core_headroom_step $out nokit}
    expect_error "*corner zz does not exist in kit sky130A*" \
        {sizing::core_deck zz sky130A zz 1.1 zz.data $core_headroom::layout}
    expect_equal [glob -nocomplain -directory $out *] {} "files written"
}

test "core headroom: the mirror outputs and nets follow the netlist, a cell wired otherwise is refused" {
    set netlist [sizing::core_netlist $sizing::core_cells]
    set added $netlist
    dict set added rk_ctat XMZ2 [list {GZ BIAS VDD VDD} sky130_fd_pr__pfet_01v8_lvt]
    dict set added rk_ctat XMZ1 [list {GZ BIAS VDD VDD} sky130_fd_pr__pfet_01v8_lvt]
    set layout [sizing::core_layout $added]
    expect_equal [dict get $layout mirrors MZ1] GZ "an added mirror output"
    expect_equal [dict exists $layout mirrors MZ2] 0 "its second unit"
    expect_equal [dict get $layout nodes GZ] v(xctat.gz) "its drain"
    set moved $netlist
    dict set moved rk_ctat XMLA1 [list {R DA VDD VDD} sky130_fd_pr__pfet_01v8_lvt]
    expect_error "*XMLA1 of rk_ctat runs from VDD to R, not from VDD to DA*" \
        {sizing::core_layout $moved}
    set moved $netlist
    dict set moved rk_ctat XMN6 [list {MN_5 G MX VSS} sky130_fd_pr__nfet_03v3_nvt]
    expect_error "*no native unit onto M*" {sizing::core_layout $moved}
    set moved $netlist
    dict unset moved rk_startup XMSD1
    expect_error "*rk_startup has no instance XMSD1*" {sizing::core_layout $moved}
    set moved $netlist
    dict for {name device} [dict get $netlist rk_ctat] {
        lassign $device pins model
        if {[lindex $pins 1] eq "BIAS" && [lindex $pins 2] eq "VDD"} {
            dict set moved rk_ctat $name [list [lreplace $pins 1 1 VSS] $model]
        }
    }
    expect_error "*rk_ctat has no mirror output*" {sizing::core_layout $moved}
}

test "core headroom: the section names the least margin and every device short of 3 kT/q" {
    set runs [dict create \
        tt/1.1 [core_headroom::table {125 -40} [list [core_headroom::net TS] {0.3 0.12}]] \
        ss/1.1 [core_headroom::table {125 -40} [list [core_headroom::net TS] {0.3 0.05}]]]
    set text [sizing::core_headroom_section [sizing::core_summary $core_headroom::layout $runs]]
    foreach want {
        "## Headroom of the CTAT core"
        "The least margin of all is -10 mV (MTT1 at ss, 1.1 V, -40 °C)."
        "These fall short of 3 kT/q somewhere in the sweep: MTT1 (ss/1.1)."
        "| MTT1 | 60 (-40) | -10 (-40) |"
        "| TS | 0.050 | ss, 1.1 V, -40 °C | 0.300 | tt, 1.1 V, 125 °C |"
    } {
        if {[string first $want $text] < 0} {
            error "the section has no \"$want\""
        }
    }
    set runs [dict create tt/1.1 [core_headroom::table {125 -40}]]
    set text [sizing::core_headroom_section [sizing::core_summary $core_headroom::layout $runs]]
    if {[string first "Every margin holds" $text] < 0} {
        error "a run with every margin positive does not say so"
    }
}
