# Sizing library (sizing/lib/ngspice.tcl, sizing/lib/fit.tcl)

source sizing/lib/ngspice.tcl
source sizing/lib/fit.tcl

namespace eval sizing_test {}

proc sizing_test::case {name} {
    return [file join tests cases sizing_$name]
}

proc sizing_test::grid {} {
    set temps {}
    for {set temp -40} {$temp <= 125} {incr temp 5} {
        lappend temps $temp
    }
    return $temps
}

# A straight sweep of DRIFT ppm/K around 0.6 V at the middle of the grid
proc sizing_test::ramp {drift} {
    lmap temp [grid] {expr {0.6 * (1 + $drift * 1e-6 * ($temp - 42.5))}}
}

# A fixed shuffle: index i goes to 7i mod 34, and 7 is prime to 34
proc sizing_test::shuffle {items} {
    set count [llength $items]
    set result [lrepeat $count {}]
    for {set index 0} {$index < $count} {incr index} {
        lset result [expr {(7 * $index) % $count}] [lindex $items $index]
    }
    return $result
}

proc sizing_test::permutations {items} {
    if {[llength $items] <= 1} {
        return [list $items]
    }
    set result {}
    for {set index 0} {$index < [llength $items]} {incr index} {
        set rest [lreplace $items $index $index]
        foreach tail [permutations $rest] {
            lappend result [linsert $tail 0 [lindex $items $index]]
        }
    }
    return $result
}

# V(T) = 0.75 - 1.9 mV/K (T - 27) + CURVE (T - 27)^2
proc sizing_test::parabola {curve} {
    lmap temp [grid] {expr {0.75 - 1.9e-3 * ($temp - 27) + $curve * ($temp - 27) ** 2}}
}

proc sizing_test::divider {extra} {
    return "* resistor divider
v1 top 0 1
r1 top mid 1k tc1=1e-3
r2 mid 0 1k
$extra
.control
set num_threads=1
op
echo \"mid_v = \$&v(mid)\"
.endc
.end"
}

# ngspice runs, once for the file
# The good deck made tests/cases/sizing_table_good.txt and the log behind sizing_figures_good.txt.
set sizing_test::good_deck {* resistor divider
v1 top 0 1
r1 top mid 1k tc1=1e-3
r2 mid 0 1k
.control
set num_threads=1
op
echo "mid_v = $&v(mid)"
echo "supply_a = $&i(v1)"
set wr_vecnames
set wr_singlescale
dc temp -40 125 5
wrdata divider.txt v(mid) i(v1)
.endc
.end}
set sizing_test::good_folder [scratch sizing_good]
set sizing_test::good_code [catch {
    sizing::run_decks $sizing_test::good_folder [dict create divider $sizing_test::good_deck]
} sizing_test::good_logs]

# An element line short of a node is dropped by ngspice with a warning, and the run exits 0.
set sizing_test::bad_code [catch {
    sizing::run_decks [scratch sizing_bad] [dict create \
        broken_expression [sizing_test::divider "r3 mid 0 {1k*(2}"] \
        dropped_line [sizing_test::divider "r3 mid 1k"] \
        unknown_model [sizing_test::divider "d1 mid 0 no_such_diode"]]
} sizing_test::bad_message]

# box drift
# The ramp's mean is 0.6 V because the grid is symmetric about 42.5 degC. For 150.5 ppm/K the
# slope is 0.6 x 150.5e-6 = 90.3 uV/K, so the ends are 0.6 -/+ 90.3e-6 x 82.5 = 0.59255025 and
# 0.60744975 V, and (0.60744975 - 0.59255025) / (0.6 x 165) = 14.8995 mV / 99 V.K = 150.5 ppm/K.
# For 149.5 ppm/K: 0.6 x 149.5e-6 x 165 = 14.8005 mV, and 14.8005 / 99 = 149.5 ppm/K.
test "box: a sweep of 150.5 ppm/K fails the 150 ppm/K limit" {
    set values [sizing_test::ramp 150.5]
    expect_near [fit::box_drift [sizing_test::grid] $values] 150.5 1e-6 drift
    expect_equal [fit::drift_within [sizing_test::grid] $values 150] 0 within
}

test "box: a sweep of 149.5 ppm/K passes the 150 ppm/K limit" {
    set values [sizing_test::ramp 149.5]
    expect_near [fit::box_drift [sizing_test::grid] $values] 149.5 1e-6 drift
    expect_equal [fit::drift_within [sizing_test::grid] $values 150] 1 within
}

test "box: the sweep in reverse order gives the same drift" {
    set values [sizing_test::ramp 150.5]
    set drift [fit::box_drift [lreverse [sizing_test::grid]] [lreverse $values]]
    expect_near $drift 150.5 1e-6 drift
    expect_equal [fit::drift_within [lreverse [sizing_test::grid]] [lreverse $values] 150] 0 within
}

test "box: the sweep shuffled gives the same drift" {
    set values [sizing_test::ramp 149.5]
    set temps [sizing_test::shuffle [sizing_test::grid]]
    expect_equal [lsort -integer $temps] [sizing_test::grid] "shuffled grid"
    expect_near [fit::box_drift $temps [sizing_test::shuffle $values]] 149.5 1e-6 drift
}

test "box: a sweep without 60 degC fails naming it" {
    set temps [lreplace [sizing_test::grid] 20 20]
    set values [lreplace [sizing_test::ramp 149.5] 20 20]
    expect_error "*misses 60 degC*" {fit::box_drift $temps $values}
}

foreach garbled {0.6x nan {}} {
    test "box: a value \"$garbled\" at 60 degC fails naming the point" [list apply {{garbled} {
        set values [lreplace [sizing_test::ramp 149.5] 20 20 $garbled]
        expect_error "*point 20 *\"$garbled\"*" {fit::box_drift [sizing_test::grid] $values}
    }} $garbled]
}

test "box: 62 degC in place of 60 degC fails naming 62" {
    set temps [lreplace [sizing_test::grid] 20 20 62]
    expect_error "*62*" {fit::box_drift $temps [sizing_test::ramp 149.5]}
}

test "box: an extra point at 62 degC fails naming it" {
    set temps [linsert [sizing_test::grid] 21 62]
    set values [linsert [sizing_test::ramp 149.5] 21 0.6]
    expect_error "*off the grid*62*" {fit::box_drift $temps $values}
}

test "box: 60 degC twice fails naming it" {
    set temps [lreplace [sizing_test::grid] 21 21 60]
    expect_error "*60 appears twice*" {fit::box_drift $temps [sizing_test::ramp 149.5]}
}

# best candidate
set sizing_test::light {nk 15 drift 37.0}
set sizing_test::chosen {nk 26 drift 24.0}
set sizing_test::heavy {nk 40 drift 61.0}

test "best: of two candidates the lower drift wins in either order" {
    foreach order [sizing_test::permutations [list $sizing_test::light $sizing_test::chosen]] {
        expect_equal [dict get [fit::best $order drift nk] nk] 26 "best of $order"
    }
}

test "best: of three candidates the lower drift wins in every order" {
    set orders [sizing_test::permutations \
        [list $sizing_test::light $sizing_test::chosen $sizing_test::heavy]]
    expect_equal [llength $orders] 6 orders
    foreach order $orders {
        expect_equal [dict get [fit::best $order drift nk] nk] 26 "best of $order"
    }
}

test "best: a tie goes to the key that sorts first in every order" {
    set tied [list {nk 26 drift 24.0} {nk 15 drift 2.4e1} $sizing_test::heavy]
    foreach order [sizing_test::permutations $tied] {
        expect_equal [dict get [fit::best $order drift nk] nk] 15 "best of $order"
    }
}

test "best: a candidate without a drift fails" {
    expect_error "*has no drift*" {
        fit::best [list $sizing_test::chosen {nk 40}] drift nk
    }
}

test "best: a candidate without a key fails" {
    expect_error "*has no nk*" {
        fit::best [list $sizing_test::chosen {drift 12.0}] drift nk
    }
}

foreach garbled {61x nan {}} {
    test "best: a drift \"$garbled\" fails naming the candidate" [list apply {{garbled} {
        set candidates [list $sizing_test::chosen [list nk 40 drift $garbled]]
        expect_error "*candidate 40 has drift \"$garbled\"*" {fit::best $candidates drift nk}
        expect_error "*candidate 40 has drift*" {fit::best [lreverse $candidates] drift nk}
    }} $garbled]
}

test "best: no candidates fails" {
    expect_error "*no candidates*" {fit::best {} drift nk}
}

# line fit
# V = 0.7 - 2 mV/K x T: every slope is -2 mV/K, the bow is 0 and at 0 K
# V = 0.7 + 2e-3 x 273.15 = 1.2463 V.
test "line: a straight sweep gives its slope and no bow" {
    set values [lmap temp [sizing_test::grid] {expr {0.7 - 2e-3 * $temp}}]
    set line [fit::line [sizing_test::grid] $values]
    expect_near [dict get $line slope] -2e-3 1e-12 slope
    expect_near [dict get $line fitted_slope] -2e-3 1e-12 fitted_slope
    expect_near [dict get $line slope_27] -2e-3 1e-9 slope_27
    expect_near [dict get $line intercept_0k] 1.2463 1e-9 intercept_0k
    expect_near [dict get $line bow] 0 1e-12 bow
}

# For V = 0.75 - 1.9e-3 (T - 27) + c (T - 27)^2 the distance from the end-to-end line is
# c (T + 40)(T - 125). It is largest at 40 and 45 degC, where (80)(-85) = (85)(-80) = -6800,
# so the bow is -6800 c. The slope at 27 degC is -1.9 mV/K. The end-to-end slope is
# -1.9e-3 + c (125 - 40 - 2 x 27) = -1.9e-3 + 31 c, and the least-squares slope is the same
# because the grid is symmetric about 42.5 degC. The mean of (T - 27)^2 on the grid is
# 2406.25 + 15.5^2 = 2646.5 (variance plus offset squared), so the mean of V is
# 0.75 - 1.9e-3 x 15.5 + 2646.5 c, and at 0 K the fitted line is that mean minus
# 315.65 K times its slope.
# c = -2 uV/K^2 (middle above the ends): bow 13.6 mV, slope -1.962 mV/K, mean 0.715257 V,
# 0.715257 + 315.65 x 1.962e-3 = 1.3345623 V at 0 K.
# c = +2 uV/K^2 (middle below the ends): bow -13.6 mV, slope -1.838 mV/K, mean 0.725843 V,
# 0.725843 + 315.65 x 1.838e-3 = 1.3060077 V at 0 K.
foreach {curve shape bow slope intercept} {
    -2e-6 up    13.6e-3 -1.962e-3 1.3345623
     2e-6 down -13.6e-3 -1.838e-3 1.3060077
} {
    test "line: a sweep bowing $shape gives a bow of $bow V" [list apply {
        {curve bow slope intercept} {
            set line [fit::line [sizing_test::grid] [sizing_test::parabola $curve]]
            expect_near [dict get $line bow] $bow 1e-12 bow
            expect_near [dict get $line slope] $slope 1e-12 slope
            expect_near [dict get $line fitted_slope] $slope 1e-12 fitted_slope
            expect_near [dict get $line slope_27] -1.9e-3 1e-9 slope_27
            expect_near [dict get $line intercept_0k] $intercept 1e-9 intercept_0k
        }} $curve $bow $slope $intercept]
}

# exponent
# Above 27 degC the current is doubled, which must not move a fit from -40 to 27 degC.
foreach power {2 7} {
    test "exponent: I = T^$power from -40 to 27 degC gives $power" [list apply {{power} {
        set currents [lmap temp [sizing_test::grid] {
            expr {($temp > 27 ? 2 : 1) * 1e-7 * (($temp + 273.15) / 300.0) ** $power}
        }]
        expect_near [fit::exponent [sizing_test::grid] $currents -40 27] $power 1e-9 exponent
    }} $power]
}

# wrdata tables
set sizing_test::columns {temp-sweep v(mid) i(v1)}

# v(mid) = 1k / (1k + R1) with R1 = 1k (1 + 1e-3 (T - 27)): at -40 degC R1 = 933 ohm and
# 1000 / 1933 = 0.51733057 V, at 125 degC R1 = 1098 ohm and 1000 / 2098 = 0.47664442 V.
test "table: the wrdata fixture gives every column" {
    set table [sizing::table [sizing_test::case table_good.txt] $sizing_test::columns]
    expect_equal [dict keys $table] $sizing_test::columns columns
    set temps [dict get $table temp-sweep]
    expect_equal [llength $temps] 34 rows
    foreach got $temps want [sizing_test::grid] {
        expect_near $got $want 1e-9 temperature
    }
    expect_near [lindex [dict get $table v(mid)] 0] [expr {1000 / 1933.0}] 1e-9 "v(mid) at -40"
    expect_near [lindex [dict get $table v(mid)] end] [expr {1000 / 2098.0}] 1e-9 "v(mid) at 125"
    expect_near [lindex [dict get $table i(v1)] 0] [expr {-1 / 1933.0}] 1e-12 "i(v1) at -40"
}

test "table: ngspice 45 writes the fixture exactly" {
    if {$sizing_test::good_code} {
        error "the divider deck did not run: $sizing_test::good_logs"
    }
    set handle [open [file join $sizing_test::good_folder divider.txt]]
    set written [read $handle]
    close $handle
    set handle [open [sizing_test::case table_good.txt]]
    set fixture [read $handle]
    close $handle
    expect_equal $written $fixture "divider.txt"
}

test "table: a missing file fails" {
    expect_error "*no output file*sizing_table_absent.txt*" {
        sizing::table [sizing_test::case table_absent.txt] $sizing_test::columns
    }
}

test "table: a missing column fails naming it" {
    expect_error "*has no column v(out)*" {
        sizing::table [sizing_test::case table_good.txt] {temp-sweep v(out)}
    }
}

test "table: a short row fails naming its line" {
    expect_error "*line 3 has 2 fields, want 3*" {
        sizing::table [sizing_test::case table_short_row.txt] $sizing_test::columns
    }
}

foreach {case line value} {
    garbled 3 5.15995872e-01x
    nan     4 nan
} {
    test "table: v(mid) \"$value\" fails naming its line" [list apply {{case line value} {
        expect_error "*line $line: v(mid) is not a number: \"$value\"*" {
            sizing::table [sizing_test::case table_$case.txt] $sizing_test::columns
        }
    }} $case $line $value]
}

test "table: a header without rows fails" {
    expect_error "*holds no data rows*" {
        sizing::table [sizing_test::case table_header_only.txt] $sizing_test::columns
    }
}

# figures in logs
# Both resistors are 1k at 27 degC, so mid is 0.5 V and the source carries -1 V / 2k = -0.5 mA.
test "figures: the divider log gives both figures" {
    set figures [sizing::figures [sizing_test::case figures_good.txt] {mid_v supply_a}]
    expect_equal [dict get $figures mid_v] 0.5 mid_v
    expect_equal [dict get $figures supply_a] -0.0005 supply_a
}

test "figures: a log without supply_a fails naming it" {
    expect_error "sizing: figures:*no line*for supply_a*" {
        sizing::figures [sizing_test::case figures_missing.txt] {mid_v supply_a}
    }
}

test "figures: supply_a printed as -nan fails" {
    expect_error "sizing: figures:*supply_a is not a number: \"-nan\"*" {
        sizing::figures [sizing_test::case figures_nan.txt] {mid_v supply_a}
    }
}

test "figures: mid_v printed with nothing after it fails" {
    expect_error "sizing: figures:*mid_v has nothing after =*" {
        sizing::figures [sizing_test::case figures_blank.txt] {mid_v supply_a}
    }
}

# running decks
test "run_decks: an ngspice that is not on PATH fails saying so" {
    set saved $sizing::ngspice
    set sizing::ngspice rk_no_such_ngspice
    try {
        expect_error "*ngspice (rk_no_such_ngspice) is not on PATH*" {
            sizing::run_decks [scratch sizing_no_ngspice] \
                [dict create divider [sizing_test::divider ""]]
        }
    } finally {
        set sizing::ngspice $saved
    }
}

test "run_decks: the divider deck runs and its figures are read" {
    if {$sizing_test::good_code} {
        error "the divider deck did not run: $sizing_test::good_logs"
    }
    expect_equal [dict keys $sizing_test::good_logs] divider decks
    set figures [sizing::figures [dict get $sizing_test::good_logs divider] {mid_v supply_a}]
    expect_near [dict get $figures mid_v] 0.5 1e-9 mid_v
    expect_near [dict get $figures supply_a] -5e-4 1e-12 supply_a
}

foreach {deck what} {
    broken_expression "an unclosed expression"
    dropped_line      "a resistor line short of a node"
    unknown_model     "an unknown model"
} {
    test "run_decks: a deck with $what fails naming the deck" [list apply {{deck} {
        if {!$sizing_test::bad_code} {
            error "the bad decks passed"
        }
        if {![string match "*$deck*" $sizing_test::bad_message]} {
            error "the message does not name $deck: $sizing_test::bad_message"
        }
    }} $deck]
}

# preamble
test "preamble: kit nokit fails" {
    expect_error "*no kit nokit*" {sizing::preamble "divider" nokit tt}
}

test "preamble: corner zz fails naming it" {
    expect_error "*corner zz does not exist in kit sky130A*" {sizing::preamble "divider" sky130A zz}
}

test "preamble: tt holds the combined library" {
    set lines [split [sizing::preamble "divider at tt" sky130A tt] \n]
    expect_equal [lindex $lines 0] "* divider at tt" title
    if {![regexp {^\.options\M.*\mseed=1\M} [lindex $lines 1]]} {
        error "no seed=1 in \"[lindex $lines 1]\""
    }
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    expect_equal [lindex $lines 2] ".lib $library tt" library
}
