# Bench log parser (tools/figures.tcl)

source tools/figures.tcl

set pair_figures {offset_mv n_slope offset_ratio}

proc figures_case {name} {
    return [file join tests cases figures_$name.txt]
}

# Runs the command line and returns its exit status and all it printed.
proc figures_command {args} {
    set code [catch {exec tclsh tools/figures.tcl {*}$args 2>@1} output options]
    set status 0
    if {$code} {
        set status [lindex [dict get $options -errorcode] end]
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            error "figures.tcl did not run: $output"
        }
    }
    return [list $status $output]
}

# good logs
test "figures: a pair bench log gives its three figures" {
    set figures [figures::read [figures_case good] $pair_figures]
    expect_equal [dict get $figures offset_mv] 1.86004e+02 offset_mv
    expect_equal [dict get $figures n_slope] 1.88271e+00 n_slope
    expect_equal [dict get $figures offset_ratio] 1.03546e+00 offset_ratio
    expect_equal [dict keys $figures] $pair_figures "names"
}

test "figures: names match without regard to case" {
    set figures [figures::read [figures_case good] {OFFSET_RATIO Vt_mv}]
    expect_equal [dict get $figures OFFSET_RATIO] 1.03546e+00 OFFSET_RATIO
    expect_equal [dict get $figures Vt_mv] 2.586493e+01 Vt_mv
}

test "figures: one value printed twice in two forms is taken" {
    set figures [figures::read [figures_case twice_equal] $pair_figures]
    expect_near [dict get $figures offset_ratio] 1.03546 0 offset_ratio
}

test "figures: a measure followed by at= or from= to= is read" {
    set figures [figures::read [figures_case places] {vsg_high offset_v}]
    expect_equal [dict get $figures vsg_high] 2.714582e-01 vsg_high
    expect_equal [dict get $figures offset_v] 1.824991e-01 offset_v
}

test "figures: a failed measure leaves the other names readable" {
    set figures [figures::read [figures_case measure_failed] {offset_v vsg_high}]
    expect_equal [dict get $figures offset_v] 1.824991e-01 offset_v
}

# missing logs and lines
test "figures: a missing log fails" {
    expect_error "*build/tests/no_such.log does not exist*" {
        figures::read build/tests/no_such.log $pair_figures
    }
}

test "figures: an empty log fails" {
    expect_error "*is empty*" {figures::read [figures_case empty] $pair_figures}
}

test "figures: a log with no line for a name fails" {
    expect_error "*no line*for offset_ratio*" {figures::read [figures_case missing] $pair_figures}
}

test "figures: every missing name is listed" {
    expect_error "*for vsg_low, spare*" {figures::read [figures_case missing] {offset_mv vsg_low spare}}
}

test "figures: no names to read fails" {
    expect_error "*no figure names*" {figures::read [figures_case good] {}}
}

# garbled values
foreach {case pattern} {
    nan     {*offset_ratio is not a number: "nan"*}
    dots    {*offset_ratio is not a number: "1.2.3"*}
    nothing {*offset_ratio has nothing after =*}
    failed  {*offset_ratio is not a number: "failed"*}
    junk    {*offset_ratio is not a number: "1.03546e+00 volts"*}
    inf     {*offset_ratio is not a number: "1e999"*}
} {
    test "figures: a garbled value fails ($case)" [list expect_error $pattern \
        [list figures::read [figures_case $case] $pair_figures]]
}

test "figures: a measure that failed fails, and so do those that rest on it" {
    set message [expect_error "*measure of vsg_low failed*" {
        figures::read [figures_case measure_failed] {vsg_low n_slope offset_ratio}
    }]
    if {![string match {*n_slope is not a number: "failed"*} $message]} {
        error "n_slope is not named: $message"
    }
}

# one name, two values
test "figures: a name printed twice, the second value higher, fails" {
    expect_error "*offset_ratio is printed again*1.03546e+00 on line 4, then 1.03547e+00*" {
        figures::read [figures_case twice_rising] $pair_figures
    }
}

test "figures: a name printed twice, the second value lower, fails" {
    expect_error "*offset_ratio is printed again*1.03547e+00 on line 4, then 1.03546e+00*" {
        figures::read [figures_case twice_falling] $pair_figures
    }
}

# command line
test "figures command: prints each name and exits 0" {
    lassign [figures_command [figures_case good] offset_ratio n_slope] status output
    expect_equal $status 0 "exit status"
    expect_equal $output "offset_ratio = 1.03546e+00\nn_slope = 1.88271e+00" "output"
}

test "figures command: a missing name exits non-zero with the reason" {
    lassign [figures_command [figures_case missing] offset_ratio] status output
    expect_equal $status 1 "exit status"
    if {![string match "*no line*for offset_ratio*" $output]} {
        error "unclear message: $output"
    }
}

test "figures command: a missing log exits non-zero" {
    lassign [figures_command build/tests/no_such.log offset_ratio] status output
    expect_equal $status 1 "exit status"
    if {![string match "*does not exist*" $output]} {
        error "unclear message: $output"
    }
}

test "figures command: no names exits non-zero with its usage" {
    lassign [figures_command [figures_case good]] status output
    expect_equal $status 2 "exit status"
    if {![string match "usage:*" $output]} {
        error "no usage line: $output"
    }
}
