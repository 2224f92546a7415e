# MIM cap generator: refusals in Magic, the plan against the committed netlist and bench, bench logs

source renkit/renkit.tcl
source renkit/cells.tcl
source tools/figures.tcl
source tests/bench_logs.tcl
source tests/generator_calls.tcl

set mim {mimcap -name m -c 1.0 -aspect 1}
set mim_figures {c_pf c_hand_pf c_ratio}

proc mim_plan {cell} {
    set spec [dict get $::renkit_cells $cell]
    return [renkit::mimcap_plan [concat [lrange $spec 1 end] [list -name $cell]]]
}

proc mim_read {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# refusals
test "mimcap: missing -c" {expect_refusal mim-missing-c [without_option $mim -c] "*missing argument -c*"}
test "mimcap: missing -aspect" {expect_refusal mim-missing-aspect [without_option $mim -aspect] "*missing argument -aspect*"}
test "mimcap: -c not a number" {expect_refusal mim-nan-c [with_option $mim -c 1p] "*-c must be a number*"}
test "mimcap: -c NaN" {expect_refusal mim-nan-word [with_option $mim -c NaN] "*-c must be a number*"}
test "mimcap: -aspect not a number" {expect_refusal mim-nan-aspect [with_option $mim -aspect square] "*-aspect must be a number*"}
test "mimcap: -unit not a number" {expect_refusal mim-nan-unit [with_option $mim -unit 10u] "*-unit must be a number in um*"}
test "mimcap: -unit off the 5 nm grid" {expect_refusal mim-grid [with_option $mim -unit 10.002] "*off the 5 nm grid*"}
test "mimcap: -unit just under the least capm width" {expect_refusal mim-narrow [with_option $mim -unit 0.995] "*under the least capm width (1 um*"}
test "mimcap: -unit just over the largest plate" {expect_refusal mim-wide [with_option $mim -unit 30.005] "*over the largest plate*(30 um)*"}
test "mimcap: -aspect of zero" {expect_refusal mim-aspect-zero [with_option $mim -aspect 0] "*-aspect must be positive*"}
test "mimcap: negative -aspect" {expect_refusal mim-aspect-negative [with_option $mim -aspect -1] "*-aspect must be positive*"}
test "mimcap: kit nokit" {expect_refusal mim-kit [with_option $mim -kit nokit] "*unknown kit \"nokit\"*"}
test "mimcap: unknown option" {expect_refusal mim-option [concat $mim -rows 2] "*unknown argument -rows*"}

# One 10 um plate is 2 fF/um2 x 10.15 um x 10.15 um = 0.206045 pF
test "mimcap: a value just under one plate" {
    expect_refusal mim-under [with_option [with_option $mim -unit 10] -c 0.2060] "*below one plate of 10 um (0.206045 pF)*"
}

test "mimcap: a value just over one plate is drawn" {
    lassign [run_generator mim-over [with_option [with_option $mim -unit 10] -c 0.2061]] status message written
    expect_equal $status ok "outcome ($message)"
    expect_equal [file tail $written] m.mag "cell written"
    expect_equal [dict get [renkit::mimcap_plan {-name m -c 0.2061 -aspect 1 -unit 10}] count] 1 "plates"
}

test "mimcap: the least and largest plates are drawn" {
    foreach unit {1 30} c {0.01 1.9} {
        lassign [run_generator mim-unit-$unit [with_option [with_option $mim -unit $unit] -c $c]] status message written
        expect_equal $status ok "outcome at $unit um ($message)"
    }
}

# plans
test "mimcap plan: plate counts and grids" {
    foreach {c unit aspect count rows columns} {
        0.5 11.03 1  2 1 2
        1.0 11.03 1  4 2 2
        1.0 10    1  5 2 3
        0.75 11.03 0.1 3 3 1
        3.0 11.03 3  12 2 6
    } {
        set plan [renkit::mimcap_plan [list -name m -c $c -unit $unit -aspect $aspect]]
        expect_equal [dict get $plan count] $count "plates for $c pF of $unit um"
        expect_equal [list [dict get $plan rows] [dict get $plan columns]] [list $rows $columns] "grid for $c pF, aspect $aspect"
    }
}

test "mimcap plan: the nearest whole plate" {
    # 0.36 pF is 1.44 plates of 0.25 pF and 0.38 pF is 1.52
    expect_equal [dict get [renkit::mimcap_plan {-name m -c 0.36 -aspect 1}] count] 1 "0.36 pF"
    expect_equal [dict get [renkit::mimcap_plan {-name m -c 0.38 -aspect 1}] count] 2 "0.38 pF"
}

# committed views and benches
test "mimcap: cells/rk_mim_1p0.spice has the planned plates from TOP to BOT" {
    set plan [mim_plan rk_mim_1p0]
    set size [renkit::um [dict get $plan unit]]
    set text [mim_read cells/rk_mim_1p0.spice]
    if {![regexp -line {^\.subckt rk_mim_1p0 TOP BOT$} $text]} {
        error "no .subckt rk_mim_1p0 TOP BOT line"
    }
    set plates 0
    foreach line [split $text \n] {
        if {![string match X* $line]} continue
        if {![regexp {^X\S+ (\S+) (\S+) sky130_fd_pr__cap_mim_m3_1 W=(\S+) L=(\S+) m=1$} $line -> c0 c1 w l]} {
            error "not a planned plate: $line"
        }
        expect_equal [list $c0 $c1] {TOP BOT} "plate nets"
        expect_equal [list $w $l] [list $size $size] "plate W and L"
        incr plates
    }
    expect_equal $plates [dict get $plan count] "plates"
}

test "mimcap: each bench's hand value uses its cell's plan" {
    foreach cell {rk_mim_0p5 rk_mim_1p0} {
        set plan [mim_plan $cell]
        set deck [mim_read benches/renkit/[string range $cell 3 end].spice]
        if {![regexp -line {^\.param plates=(\S+)$} $deck -> plates] || ![regexp -line {^\.param side=(\S+)$} $deck -> side]} {
            error "$cell: the bench has no plates or side parameter"
        }
        expect_equal $plates [dict get $plan count] "$cell plates"
        expect_equal $side [renkit::um [dict get $plan unit]] "$cell side"
    }
}

# bench logs
test "figures: a MIM bench log gives its three figures" {
    set figures [figures::read tests/cases/figures_mim_good.txt $mim_figures]
    expect_equal [dict get $figures c_pf] 1.00909e+00 c_pf
    expect_equal [dict get $figures c_hand_pf] 9.99939e-01 c_hand_pf
    expect_equal [dict get $figures c_ratio] 1.00915e+00 c_ratio
}

bench_log_tests MIM mim $mim_figures c_ratio {*c_ratio is not a number: "1.00915e+00e+00"*}
