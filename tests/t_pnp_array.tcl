# PNP array: refusals in Magic, the plan's centroids, the committed netlist and the bench log

source tests/generator_calls.tcl
source renkit/renkit.tcl
source tools/figures.tcl
source tests/bench_logs.tcl

set pnp {pnp_array -name q -emitter 3.4 -d1 1 -d2 8}

# refusals
foreach {label case call pattern} [list \
    "missing -emitter" missing [without_option $pnp -emitter] "*missing argument -emitter*" \
    "-emitter not a number" nan [with_option $pnp -emitter 3.4u] "*-emitter must be a number*" \
    "-d2 not a number" count-nan [with_option $pnp -d2 eight] "*-d2 must be a whole number*" \
    "-emitter off the 5 nm grid" grid [with_option $pnp -emitter 3.402] "*off the 5 nm grid*" \
    "-d1 of zero" d1-zero [with_option $pnp -d1 0] "*-d1 must be at least 1*" \
    "-d2 of zero" d2-zero [with_option $pnp -d2 0] "*-d2 must be at least 1*" \
    "1:7 is not 1:8" ratio-7 [with_option $pnp -d2 7] "*1:8 arrays only*got -d1 1 -d2 7*" \
    "2:16 is not 1:8" ratio-2 [with_option [with_option $pnp -d1 2] -d2 16] "*1:8 arrays only*got -d1 2 -d2 16*" \
    "an emitter with no kit model" emitter [with_option $pnp -emitter 1.7] \
        "*no pnp_05v5 model for a 1.7 um emitter*3.4 and 0.68 um*" \
    "kit nokit" kit [with_option $pnp -kit nokit] "*unknown kit \"nokit\"*" \
] {
    test "pnp_array: $label" [list expect_refusal pnp-$case $call $pattern]
}

test "pnp_array: both kit emitters are drawn" {
    foreach emitter {3.4 0.68} {
        lassign [run_generator pnp-$emitter [with_option $pnp -emitter $emitter]] status message written
        expect_equal $status ok "outcome for $emitter um ($message)"
        expect_equal [file tail $written] q.mag "cell written for $emitter um"
    }
}

# plan
test "pnp_array plan: D1 at the centre, D2 around it, dummies on the edge, centroids equal" {
    foreach emitter {3.4 0.68} {
        set grid [dict get [renkit::pnp_array_plan [list -name q -emitter $emitter -d1 1 -d2 8]] grid]
        expect_equal [llength $grid] 5 "rows"
        set counts {0 0 0}
        for {set row 0} {$row < 5} {incr row} {
            expect_equal [llength [lindex $grid $row]] 5 "columns of row $row"
            for {set column 0} {$column < 5} {incr column} {
                set group [lindex $grid $row $column]
                set edge [expr {$row in {0 4} || $column in {0 4}}]
                if {$row == 2 && $column == 2} {
                    set want 0
                } elseif {$edge} {
                    set want -1
                } else {
                    set want 1
                }
                expect_equal $group $want "slot ($row, $column)"
                set index [expr {$group + 1}]
                lset counts $index [expr {[lindex $counts $index] + 1}]
            }
        }
        expect_equal $counts {16 1 8} "dummies, D1 and D2"
        lassign [renkit::grid_centroids $grid 2] first second
        expect_equal $first $second "centroids of D1 and D2"
        expect_equal $first {0.0 0.0} "centroid of D1"
    }
}

# committed netlists
proc pnp_devices {path cell} {
    if {![file exists $path]} {
        error "no netlist $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set inside 0
    set devices {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [string tolower [lindex $words 0]] {
            .subckt {set inside [expr {[lindex $words 1] eq $cell}]}
            .ends {set inside 0}
            x* {if {$inside} {lappend devices $words}}
        }
    }
    if {![llength $devices]} {
        error "$path holds no device of $cell"
    }
    return $devices
}

foreach {cell model} {
    rk_pnp_1x8 sky130_fd_pr__pnp_05v5_W3p40L3p40
    rk_pnp_1x8_small sky130_fd_pr__pnp_05v5_W0p68L0p68
} {
    test "$cell netlist: nine active and sixteen dummy PNPs, dummies on B, only m=1" [list apply {{cell model} {
        set active 0
        set dummies 0
        set emitters {}
        foreach words [pnp_devices cells/$cell.spice $cell] {
            lassign $words name collector base emitter subcircuit
            expect_equal [lrange $words 5 end] m=1 "parameters of $name"
            expect_equal $subcircuit $model "model of $name"
            expect_equal [list $collector $base] {C B} "collector and base of $name"
            if {[regexp {^XQD[0-9]+$} $name]} {
                incr dummies
                expect_equal $emitter B "emitter of dummy $name"
            } elseif {[regexp {^XQ[0-9]+$} $name]} {
                incr active
                dict incr emitters $emitter
            } else {
                error "$name is neither an active unit (Q*) nor a dummy (QD*)"
            }
        }
        expect_equal $active 9 "active units"
        expect_equal $dummies 16 "dummies"
        expect_equal [dict get $emitters E1] 1 "units on E1"
        expect_equal [dict get $emitters E2] 8 "units on E2"
    }} $cell $model]
}

# bench log
set pnp_figures {dveb_mv veb1_mv vt_ln8_mv dveb_ratio}

test "figures: a pnp bench log gives its four figures" {
    set figures [figures::read tests/cases/figures_pnp_good.txt $pnp_figures]
    expect_equal [dict get $figures dveb_mv] 5.44562e+01 dveb_mv
    expect_equal [dict get $figures veb1_mv] 6.55592e+02 veb1_mv
    expect_equal [dict get $figures vt_ln8_mv] 5.37846e+01 vt_ln8_mv
    expect_equal [dict get $figures dveb_ratio] 1.01249e+00 dveb_ratio
}

bench_log_tests pnp pnp $pnp_figures dveb_ratio {*dveb_ratio is not a number: "1.01e"*}

set pnp_small_figures {veb1_mv dveb_mv n_slope dveb_n_ratio}

test "figures: a small pnp bench log gives its n and ratio" {
    set figures [figures::read tests/cases/figures_pnp_small_good.txt $pnp_small_figures]
    expect_equal [dict get $figures n_slope] 1.04014e+00 n_slope
    expect_equal [dict get $figures dveb_n_ratio] 1.00036e+00 dveb_n_ratio
}

bench_log_tests "small pnp" pnp_small $pnp_small_figures dveb_n_ratio \
    {*dveb_n_ratio is not a number: "1.00036e+"*}
