# CTAT bias law figures (tools/law.tcl, benches/rk_blocks/ctat_post.tcl, studies/ctat/recheck_law.py)

source tools/law.tcl

proc law_case {name} {
    return [file join tests cases law_$name.txt]
}

proc law_grid {} {
    set temps {}
    for {set temp -40} {$temp <= 125} {incr temp 5} {
        lappend temps $temp
    }
    return $temps
}

# A sweep that follows T^COLD up to 27 degC and T^HOT above, equal at 27 degC.
# BOW adds a slow ripple, so the fit is not an exact power law.
proc law_sweep {cold hot {bow 0.0}} {
    set currents {}
    foreach temp [law_grid] {
        set exponent [expr {$temp <= 27 ? $cold : $hot}]
        lappend currents [expr {1e-7 * (($temp + 273.15) / 300.15) ** $exponent
            * (1.0 + $bow * sin($temp / 30.0))}]
    }
    return [list [law_grid] $currents]
}

proc law_exponents {cold hot {bow 0.0}} {
    return [law::exponents {*}[law_sweep $cold $hot $bow]]
}

# Writes a sweep as ngspice wrdata does, currents negative
proc law_write {path temps currents} {
    set handle [open $path w]
    foreach temp $temps current $currents {
        puts $handle [format " %.8e  %.8e" $temp [expr {-$current}]]
    }
    close $handle
}

proc law_write_rows {path rows} {
    set handle [open $path w]
    puts $handle [join $rows \n]
    close $handle
}

# Exponents of a table whose currents may be written negative
proc law_table_exponents {path} {
    set rows [law::read_table $path 2]
    return [law::exponents [lmap row $rows {lindex $row 0}] \
        [lmap row $rows {expr {abs([lindex $row 1])}}]]
}

# Runs the post script on DIR (unset when empty) and returns its exit status, stdout and stderr.
proc law_post {dir} {
    return [run_post benches/rk_blocks/ctat_post.tcl [list SIGNOFF_DIR $dir]]
}

# A run folder with good ctat bench tables
proc law_run {name} {
    set dir [scratch $name]
    law_write [file join $dir ctat_law.txt] {*}[law_sweep 2.02 1.97 0.01]
    law_write_rows [file join $dir ctat_vref.txt] {
        " 6.00000000e-01  -1.00000000e-07"
        " 7.00000000e-01  -1.10000000e-07"
    }
    law_write_rows [file join $dir ctat_line.txt] {
        " 1.30000000e+00  1.02000000e-07"
        " 1.10000000e+00  1.00000000e-07"
    }
    return $dir
}

proc law_expect_failed_post {dir pattern} {
    lassign [law_post $dir] status stdout stderr
    if {$status == 0} {
        error "exit status 0, want non-zero"
    }
    if {[regexp -line {=} $stdout]} {
        error "figure lines printed: $stdout"
    }
    if {![string match $pattern $stderr]} {
        error "unclear message: $stderr"
    }
}

# reading tables
test "law: a wrdata table is read as doubles, blank lines skipped" {
    set path [file join [scratch law_read] table.txt]
    law_write_rows $path {" -4.00000000e+01  -6.03384492e-08" "" "   " " 1.25e2	7E-8 "}
    expect_equal [law::read_table $path 2] {{-40.0 -6.03384492e-8} {125.0 7e-8}} rows
}

foreach {case pattern} {
    garbled       {law: tests/cases/law_garbled.txt line 12: "-1.2e-0x" is not a finite number}
    nan           {law: tests/cases/law_nan.txt line 21: "nan" is not a finite number}
    three_columns {law: tests/cases/law_three_columns.txt line 8 has 3 columns, want 2}
    empty         {law: the table tests/cases/law_empty.txt is empty}
} {
    test "law: a bad table fails ($case)" [list expect_error $pattern \
        [list law::read_table [law_case $case] 2]]
}

test "law: a missing table fails" {
    expect_error "law: the table build/tests/no_such_law.txt does not exist" {
        law::read_table build/tests/no_such_law.txt 2
    }
}

foreach {case field} {inf inf text failed hex 0x10 huge 1e999 comma 1,5} {
    test "law: a field that is not a finite number fails ($case)" [list apply {{case field} {
        set path [file join [scratch law_field_$case] table.txt]
        law_write_rows $path [list " -4.0e+01  1.0e-07" " -3.5e+01  $field"]
        expect_error "law: $path line 2: \"$field\" is not a finite number" {
            law::read_table $path 2
        }
    }} $case $field]
}

# exponents
test "law: a pure T^2 law gives 2 in both halves" {
    set exponents [law_exponents 2.0 2.0]
    expect_near [dict get $exponents cold] 2.0 1e-9 cold
    expect_near [dict get $exponents hot] 2.0 1e-9 hot
    expect_equal [dict keys $exponents] {cold hot} keys
}

test "law: each half is fitted on its own range" {
    set exponents [law_exponents 2.0 2.3]
    expect_near [dict get $exponents cold] 2.0 1e-9 cold
    expect_near [dict get $exponents hot] 2.3 1e-9 hot
}

test "law: the sweep in reversed and shuffled order gives identical exponents" {
    lassign [law_sweep 2.05 1.93 0.02] temps currents
    set forward [law::exponents $temps $currents]
    expect_equal [law::exponents [lreverse $temps] [lreverse $currents]] $forward reversed
    set order [lsort -command {apply {{a b} {expr {($a * 7) % 34 - ($b * 7) % 34}}}} \
        [lsearch -all $temps *]]
    expect_equal [law::exponents [lmap index $order {lindex $temps $index}] \
        [lmap index $order {lindex $currents $index}]] $forward shuffled
}

test "law: a table with one point missing fails" {
    expect_error "law: the sweep lacks 60 degC" {law_table_exponents [law_case missing_point]}
}

test "law: a table with a duplicated point fails" {
    expect_error "law: 25 degC appears twice in the sweep" {law_table_exponents [law_case duplicate]}
}

test "law: temperatures within 1e-6 degC of the grid are taken" {
    lassign [law_sweep 2.0 2.0] temps currents
    lset temps 13 [expr {25 + 0.9e-6}]
    lset temps 0 [expr {-40 - 0.9e-6}]
    set exponents [law::exponents $temps $currents]
    expect_near [dict get $exponents cold] 2.0 1e-4 cold
}

foreach {case index value pattern} {
    off_grid_by_2e-6 13 25.000002 {law: 25.000002 degC is off the grid*}
    off_grid_half    13 27.5      {law: 27.5 degC is off the grid*}
    below_grid       0  -45       {law: -45 degC is off the grid*}
    above_grid       33 130       {law: 130 degC is off the grid*}
    nan_temperature  5  nan       {law: temperature "nan" is not a finite number}
} {
    test "law: a temperature off the grid fails ($case)" [list apply {{index value pattern} {
        lassign [law_sweep 2.0 2.0] temps currents
        lset temps $index $value
        expect_error $pattern {law::exponents $temps $currents}
    }} $index $value $pattern]
}

test "law: an extra point fails" {
    lassign [law_sweep 2.0 2.0] temps currents
    expect_error "law: 130 degC is off the grid*" {
        law::exponents [linsert $temps end 130] [linsert $currents end 1e-7]
    }
}

test "law: unequal list lengths fail" {
    lassign [law_sweep 2.0 2.0] temps currents
    expect_error "law: 34 temperatures but 33 currents" {
        law::exponents $temps [lrange $currents 1 end]
    }
}

foreach {case value} {zero 0.0 negative -1e-7 nan nan inf Inf} {
    test "law: a current that is not positive and finite fails ($case)" [list apply {{value} {
        lassign [law_sweep 2.0 2.0] temps currents
        lset currents 20 $value
        expect_error "law: current at 60 degC \"$value\" is not a positive finite number" {
            law::exponents $temps $currents
        }
    }} $value]
}

# band check
foreach {cold hot outside} {
    2.16 2.0  cold
    1.84 2.0  cold
    2.0  2.16 hot
    2.0  1.84 hot
    2.14 2.0  {}
    1.86 2.0  {}
    2.0  2.14 {}
    2.0  1.86 {}
    2.14 1.86 {}
    2.0  2.3  hot
    2.3  2.0  cold
    1.84 2.16 {cold hot}
} {
    set label [expr {[llength $outside] ? "fails on [join $outside { and }]" : "passes"}]
    test "law: band 2 +- 0.15 with T^$cold cold and T^$hot hot $label" [list apply {{cold hot outside} {
        set problems [law::band_check [law_exponents $cold $hot] 2.0 0.15]
        expect_equal [llength $problems] [llength $outside] "number of problems"
        foreach half $outside problem $problems {
            if {![string match "$half exponent *" $problem]} {
                error "problem \"$problem\" does not name $half"
            }
        }
        foreach half $outside {
            set value [expr {$half eq "cold" ? $cold : $hot}]
            if {![string match "*[format %.6g $value]*" $problems]} {
                error "problems \"$problems\" do not give $value"
            }
        }
    }} $cold $hot $outside]
}

test "law: the band includes its ends" {
    expect_equal [law::band_check {cold 2.15 hot 1.85} 2.0 0.15] {} problems
    expect_equal [llength [law::band_check {cold 2.1500001 hot 1.8499999} 2.0 0.15]] 2 problems
}

test "law: a band check without both halves fails" {
    expect_error "law: no hot exponent given" {law::band_check {cold 2.0} 2.0 0.15}
    expect_error "law: cold exponent \"nan\" is not a finite number" {
        law::band_check {cold nan hot 2.0} 2.0 0.15
    }
}

# line regulation and sensitivity
test "law: line regulation of a hand case, in both orders" {
    set forward [law::line_pct_per_v 1.1 100e-9 1.3 102e-9]
    expect_near $forward [expr {100.0 * 2 / 101 / 0.2}] 1e-9 "%/V"
    expect_near $forward 9.90099 1e-5 "%/V"
    expect_equal [law::line_pct_per_v 1.3 102e-9 1.1 100e-9] $forward swapped
}

test "law: a current that falls with supply gives the same magnitude" {
    expect_near [law::line_pct_per_v 1.1 102e-9 1.3 100e-9] 9.90099 1e-5 "%/V"
}

foreach {case arguments pattern} {
    equal_supplies {1.2 100e-9 1.2 102e-9} {law: both points are at supply 1.2}
    zero_current   {1.1 0 1.3 102e-9}      {law: current "0" is not a positive*}
    negative       {1.1 100e-9 1.3 -1e-7}  {law: current "-1e-7" is not a positive*}
    zero_supply    {0 100e-9 1.3 102e-9}   {law: supply "0" is not a positive*}
    nan_supply     {1.1 100e-9 nan 102e-9} {law: supply "nan" is not a positive*}
} {
    test "law: bad line regulation points fail ($case)" [list expect_error $pattern \
        [list law::line_pct_per_v {*}$arguments]]
}

test "law: sensitivity of a hand case, in both orders" {
    set forward [law::sensitivity 0.6 100e-9 0.7 110e-9]
    expect_near $forward [expr {log(1.1) / 0.1}] 1e-12 "1/V"
    expect_near $forward 0.953102 1e-6 "1/V"
    expect_equal [law::sensitivity 0.7 110e-9 0.6 100e-9] $forward swapped
    expect_near [law::sensitivity 0.6 110e-9 0.7 100e-9] $forward 1e-12 falling
}

test "law: bad sensitivity points fail" {
    expect_error "law: both points are at voltage 0.6" {law::sensitivity 0.6 1e-7 0.6 2e-7}
    expect_error "law: current \"0\" is not a positive*" {law::sensitivity 0.6 0 0.7 2e-7}
}

# post script
test "ctat post: good tables give the four figures" {
    set dir [law_run law_post_good]
    lassign [law_post $dir] status stdout stderr
    expect_equal $status 0 "exit status"
    set exponents [law_table_exponents [file join $dir ctat_law.txt]]
    set want [list \
        [format "law_cold = %.6g" [dict get $exponents cold]] \
        [format "law_hot = %.6g" [dict get $exponents hot]] \
        [format "vref_sens = %.6g" [law::sensitivity 0.6 1e-7 0.7 1.1e-7]] \
        [format "line_pct_per_v = %.6g" [law::line_pct_per_v 1.1 1e-7 1.3 1.02e-7]]]
    expect_equal $stdout [join $want \n] output
    expect_equal [lindex $want 3] "line_pct_per_v = 9.90099" "line figure"
    expect_equal $stderr "" "standard error"
}

foreach file {ctat_law.txt ctat_vref.txt ctat_line.txt} {
    test "ctat post: a missing $file fails with no figures" [list apply {{file} {
        set dir [law_run law_post_missing]
        file delete [file join $dir $file]
        law_expect_failed_post $dir "law: the table *$file does not exist"
    }} $file]
}

test "ctat post: a garbled law table fails with no figures" {
    set dir [law_run law_post_garbled]
    file copy -force [law_case garbled] [file join $dir ctat_law.txt]
    law_expect_failed_post $dir "law: *ctat_law.txt line 12: \"-1.2e-0x\" is not a finite number"
}

test "ctat post: a garbled line table fails with no figures" {
    set dir [law_run law_post_garbled_line]
    law_write_rows [file join $dir ctat_line.txt] {" 1.1  1.0e-07" " 1.3  1.02e-0x"}
    law_expect_failed_post $dir "law: *ctat_line.txt line 2: \"1.02e-0x\" is not a finite number"
}

test "ctat post: a VREF table with three rows fails with no figures" {
    set dir [law_run law_post_three_rows]
    law_write_rows [file join $dir ctat_vref.txt] {" 0.6  1.0e-07" " 0.7  1.1e-07" " 0.8  1.2e-07"}
    law_expect_failed_post $dir "ctat_post: *ctat_vref.txt has 3 rows, want 2"
}

test "ctat post: a law sweep with a point missing fails with no figures" {
    set dir [law_run law_post_point_missing]
    file copy -force [law_case missing_point] [file join $dir ctat_law.txt]
    law_expect_failed_post $dir "law: the sweep lacks 60 degC"
}

test "ctat post: no SIGNOFF_DIR fails with no figures" {
    law_expect_failed_post "" "ctat_post: SIGNOFF_DIR is not set"
}

# numpy re-check

test "recheck_law.py: numpy gives the Tcl exponents" {
    set path [file join [scratch law_recheck] ctat_law.txt]
    law_write $path {*}[law_sweep 2.04 1.91 0.03]
    set output [exec [python_exe] studies/ctat/recheck_law.py $path 2>@1]
    if {![regexp {^law_cold = (\S+)\nlaw_hot = (\S+)$} $output -> cold hot]} {
        error "unexpected output: $output"
    }
    set exponents [law_table_exponents $path]
    expect_near $cold [dict get $exponents cold] 1e-6 cold
    expect_near $hot [dict get $exponents hot] 1e-6 hot
    if {abs($cold - $hot) < 0.1} {
        error "the halves were not told apart: $cold and $hot"
    }
}

test "recheck_law.py: missing, garbled and off-grid tables fail" {
    set dir [scratch law_recheck_bad]
    law_write_rows [file join $dir off_grid.txt] [lmap temp [law_grid] {
        format " %.8e  1e-7" [expr {$temp == 60 ? 61 : $temp}]
    }]
    foreach {path pattern} [list \
        build/tests/no_such_law.txt      "*cannot read*" \
        [law_case garbled]               "*line 12: \"-1.2e-0x\" is not a finite number*" \
        [law_case nan]                   "*line 21: \"nan\" is not a finite number*" \
        [law_case three_columns]         "*line 8 has 3 columns*" \
        [law_case empty]                 "*is empty*" \
        [law_case missing_point]         "*lacks 60 degC*" \
        [law_case duplicate]             "*25 degC appears twice*" \
        [file join $dir off_grid.txt]    "*61 degC is off the grid*"] {
        set code [catch {exec [python_exe] studies/ctat/recheck_law.py $path 2>@1} output options]
        if {!$code || [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            error "$path: no non-zero exit: $output"
        }
        if {![string match $pattern $output] || [string match "*law_*=*" $output]} {
            error "$path: unexpected output: $output"
        }
    }
}

test "law: a sweep file with negative currents gives the exponents of its magnitudes" {
    set folder [scratch law_sweep_file]
    lassign [law_sweep 1.9 2.1] temps currents
    law_write [file join $folder sweep.txt] $temps $currents
    set from_file [law::sweep_exponents [file join $folder sweep.txt]]
    set direct [law::exponents $temps $currents]
    expect_near [dict get $from_file cold] [dict get $direct cold] 1e-9 "cold"
    expect_near [dict get $from_file hot] [dict get $direct hot] 1e-9 "hot"
}

test "law: a missing sweep file fails" {
    expect_error {law:*} {law::sweep_exponents [file join build tests nowhere sweep.txt]}
}
