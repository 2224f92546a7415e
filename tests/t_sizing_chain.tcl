# The chain fit's own checks (sizing/lib/chain.tcl, sizing/chain.tcl) on made-up sweeps

source sizing/chain.tcl

namespace eval chain_test {
    variable sizes {stage {cascode {model nfet_03v3_nvt w 4 l 0.6 units 1}} bias {current 5e-8 law 2}}
}

proc chain_test::grid {} {
    set temps {}
    for {set temp 125} {$temp >= -40} {incr temp -5} {
        lappend temps $temp
    }
    return $temps
}

# A sweep table whose bias follows its law times SCALE, with every node at a safe level
proc chain_test::table {{scale 1.0}} {
    set temps [grid]
    set table [dict create temp-sweep $temps]
    dict set table i(vbias) [lmap temp $temps {expr {$scale * 5e-8 * pow(($temp + 273.15) / 300.15, 2)}}]
    foreach node {vref e ptat half bias} {
        dict set table v($node) [lrepeat [llength $temps] 0.55]
    }
    for {set index 1} {$index <= 4} {incr index} {
        dict set table v(i$index) [lrepeat [llength $temps] 0.3]
        dict set table v(o$index) [lrepeat [llength $temps] 0.5]
        dict set table v(xstage$index.s) [lrepeat [llength $temps] 0.8]
        dict set table v(xstage$index.da) [lrepeat [llength $temps] 0.4]
        dict set table v(xstage$index.db) [lrepeat [llength $temps] 0.4]
        dict set table v(xstage$index.x) [lrepeat [llength $temps] 0.2]
    }
    return $table
}

proc chain_test::three_vt {temp} {
    return [expr {3 * 8.617333262e-5 * ($temp + 273.15)}]
}

test "chain bias: 0.9 % off its law passes, 1.1 % fails" {
    chain::check_bias [chain_test::table 1.009] $chain_test::sizes
    expect_error "*bias draws*not its law*" {chain::check_bias [chain_test::table 1.011] $chain_test::sizes}
    expect_error "*bias draws*not its law*" {chain::check_bias [chain_test::table 0.989] $chain_test::sizes}
}

test "chain bias: a table without the bias column fails" {
    set table [dict remove [chain_test::table] i(vbias)]
    expect_error "*i(vbias)*" {chain::check_bias $table $chain_test::sizes}
}

test "chain margins: the amplifier's drain just under 3 kT/q is the worst, at -40 °C" {
    set table [chain_test::table]
    set low [expr {[chain_test::three_vt -40] - 0.001}]
    set column [dict get $table v(xstage2.x)]
    lset column end $low
    dict set table v(xstage2.x) $column
    lassign [chain::worst_margin [chain::margins $table 1.1 {1 3}] [dict get $table temp-sweep]] margin device temp
    expect_near $margin -0.001 1e-9 "margin"
    expect_equal $device stage2.amplifier "device"
    expect_equal $temp -40 "temperature"
}

test "chain margins: the least of two unequal margins wins in either order" {
    foreach order {{2 3} {3 2}} {
        set table [chain_test::table]
        foreach index $order value [list 0.09 0.08] {
            set column [dict get $table v(xstage$index.x)]
            lset column 0 [expr {[chain_test::three_vt 125] + $value}]
            dict set table v(xstage$index.x) $column
        }
        lassign [chain::worst_margin [chain::margins $table 1.1 {1 3}] [dict get $table temp-sweep]] margin device
        expect_near $margin 0.08 1e-9 "margin with order $order"
        expect_equal $device stage[lindex $order 1].amplifier "device with order $order"
    }
}

test "chain margins: the sink after a subtraction counts, and only there" {
    set table [chain_test::table]
    dict set table v(i4) [lrepeat [llength [chain_test::grid]] 0.05]
    set margins [chain::margins $table 1.1 {1 3}]
    if {![dict exists $margins subtract3.sink]} {
        error "no sink margin after stage 3"
    }
    if {[dict exists $margins subtract2.sink]} {
        error "a sink margin after stage 2, where nothing is subtracted"
    }
    lassign [chain::worst_margin $margins [dict get $table temp-sweep]] margin device
    expect_equal $device subtract3.sink "device"
}

test "chain margins: a cascoded follower splits VDD at its drain, and its cascode just short is the worst" {
    set table [chain_test::table]
    set temps [chain_test::grid]
    # i4 at 0.3 V; the follower's drain 0.2 V above it, and the cascode 1 mV short at -40 degC
    set fd [lrepeat [llength $temps] 0.5]
    lset fd end [expr {1.1 - [chain_test::three_vt -40] + 0.001}]
    dict set table v(xsubtract3.fd) $fd
    dict set table v(xsubtract1.fd) [lrepeat [llength $temps] 0.5]
    set margins [chain::margins $table 1.1 {1 3} amplifier 1]
    expect_near [lindex [dict get $margins subtract3.follower] 0] [expr {0.2 - [chain_test::three_vt 125]}] 1e-9 "follower"
    lassign [chain::worst_margin $margins $temps] margin device temp
    expect_near $margin -0.001 1e-9 "margin"
    expect_equal $device subtract3.cascode "device"
    expect_equal $temp -40 "temperature"
}

test "chain margins: a cascoded chain without the follower's drain column fails" {
    expect_error "*v(xsubtract1.fd)*" {chain::margins [chain_test::table] 1.1 {1 3} amplifier 1}
}

# judge: the Vref window and the margins decide whether a candidate stays
set chain_test::candidate {stage {pair {mb 12 l 4} mirror {a 3}} chain {subtract_after {1 3}}}

proc chain_test::evaluations {vref margin} {
    set result {}
    foreach corner {tt ss ff} drift {10 30 20} {
        dict set result $corner [dict create drift $drift vref_27 $vref margin $margin]
    }
    return $result
}

test "chain judge: Vref just inside each end of 0.54 to 0.66 V stays, just outside goes" {
    foreach vref {0.5401 0.6599} {
        expect_equal [dict get [sizing::judge $chain_test::candidate [chain_test::evaluations $vref 0.01] {tt ss ff}] feasible] 1 "Vref $vref"
    }
    foreach vref {0.5399 0.6601} {
        expect_equal [dict get [sizing::judge $chain_test::candidate [chain_test::evaluations $vref 0.01] {tt ss ff}] feasible] 0 "Vref $vref"
    }
}

test "chain judge: a margin just under zero goes, and the worst drift is the largest corner's" {
    set entry [sizing::judge $chain_test::candidate [chain_test::evaluations 0.6 -0.0001] {tt ss ff}]
    expect_equal [dict get $entry feasible] 0 "feasible"
    expect_near [dict get $entry worst_drift] 30.0 1e-12 "worst drift"
    set entry [sizing::judge $chain_test::candidate [chain_test::evaluations 0.6 0.0] {ff ss tt}]
    expect_equal [dict get $entry feasible] 1 "feasible at zero margin"
    expect_near [dict get $entry worst_drift] 30.0 1e-12 "worst drift in another corner order"
}

test "chain step: a fit corner outside the five screened ones is refused before any run" {
    set out [scratch sizing_chain_corner]
    expect_error "*fitted at corners of tt, ss, ff, sf, fs only, not ll*" {sizing::chain_step $out sky130A {tt ll}}
    expect_equal [glob -nocomplain -directory [file join $out chain] *] {} "files written"
}

test "write_sweep: a shuffled sweep comes out sorted, and a missing point is refused" {
    set out [scratch sizing_write_sweep]
    set temps [chain_test::grid]
    set values [lmap temp $temps {expr {0.5 + 1e-4 * $temp}}]
    set path [sizing::write_sweep [file join $out sweep.csv] vref_v $temps $values]
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    expect_equal [lindex $lines 0] temp_c,vref_v "header"
    expect_equal [lindex $lines 1] -40,0.496 "first row"
    expect_equal [lindex $lines end] 125,0.5125 "last row"
    set index [lsearch -exact $temps 60]
    expect_error "*misses 60 degC*" {
        sizing::write_sweep [file join $out short.csv] vref_v [lreplace $temps $index $index] \
            [lreplace $values $index $index]
    }
}

# a held candidate is checked before any deck runs
test "chain step: a held N that is not a whole number fails" {
    expect_error "*held N \"x\" is not a whole number*" {
        sizing::chain_step [scratch chain_hold_n] sky130A {tt ss ff} {x 2 4 {1 2}}
    }
}

test "chain step: a held pair length other than 2 or 4 um or an unknown placement fails" {
    expect_error "*no pair length of 2 or 4 um*" {
        sizing::chain_step [scratch chain_hold_length] sky130A {tt ss ff} {28 2 3 {1 2}}
    }
    expect_error "*no pair length of 2 or 4 um or no placement*" {
        sizing::chain_step [scratch chain_hold_after] sky130A {tt ss ff} {28 2 4 {1 4}}
    }
}
