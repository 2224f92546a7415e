# The CTAT core's schematic writer, its refusals, and the study decks against the design's sizes

namespace eval ctat_test {
    variable sizes [file normalize sizing/ctat_sizes.tcl]
}

# Runs the writer on a sizes file into a scratch folder; returns {status output folder}
proc ctat_test::write {name sizes_text} {
    set folder [scratch ctat_$name]
    set path [file join $folder sizes.tcl]
    set handle [open $path w]
    puts -nonewline $handle $sizes_text
    close $handle
    set status [catch {exec env RENKIT_VIEWS=$folder RENKIT_CTAT_SIZES=$path \
        tclsh xschem/write_ctat.tcl 2>@1} output]
    return [list $status $output $folder]
}

proc ctat_test::design_text {} {
    variable sizes
    set handle [open $sizes]
    set text [read $handle]
    close $handle
    return $text
}

# The design's sizes with one edit
proc ctat_test::edited {from to} {
    set text [design_text]
    set count [regsub -line $from $text $to text]
    if {$count != 1} {
        error "ctat_test: the edit $from matched $count lines of sizing/ctat_sizes.tcl"
    }
    return $text
}

proc ctat_test::count {path pattern} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [regexp -all -line $pattern $text]
}

test ctat_writer_design {
    lassign [ctat_test::write design [ctat_test::design_text]] status output folder
    expect_equal $status 0 "writer status ($output)"
    set core [file join $folder xschem rk_ctat.sch]
    source sizing/ctat_sizes.tcl
    expect_equal [ctat_test::count $core {name=MA\d+ }] [dict get $ctat_sizes mirror branch] "branch A units"
    expect_equal [ctat_test::count $core {name=MR\d+ }] [dict get $ctat_sizes replica series] "replica units"
    expect_equal [ctat_test::count $core {name=MN\d+ }] [dict get $ctat_sizes native series] "native units"
    expect_equal [ctat_test::count [file join $folder xschem rk_startup.sch] {name=MSM\d+ }] \
        [dict get $ctat_sizes startup sense ratio] "sense units"
}

set native_line {^\s*native .*$}
foreach {case from to pattern} [list \
    missing_key {^\s*replica \{.*\}$} {} {*no replica*} \
    zero_count $native_line "    native {model nfet_03v3_nvt w 0.42 l 0.5 series 0}" {*at least 1*} \
    bad_length $native_line "    native {model nfet_03v3_nvt w 0.42 l 0.5x series 6}" {*positive length*} \
    unknown_cell {cell rk_mim_0p5} {cell rk_mim_nokit} {*no cell rk_mim_nokit*} \
] {
    test ctat_writer_refuses_$case [list apply {{case from to pattern} {
        lassign [ctat_test::write $case [ctat_test::edited $from $to]] status output folder
        if {$status == 0} {
            error "the writer passed a sizes file with $case"
        }
        if {![string match $pattern $output]} {
            error "the message \"$output\" does not match $pattern"
        }
        if {[llength [glob -nocomplain [file join $folder xschem *.sch]]]} {
            error "a schematic was written despite $case"
        }
    }} $case $from $to $pattern]
}

test ctat_writer_no_sizes {
    set folder [scratch ctat_no_sizes]
    set status [catch {exec env RENKIT_VIEWS=$folder RENKIT_CTAT_SIZES=[file join $folder none.tcl] \
        tclsh xschem/write_ctat.tcl 2>@1} output]
    if {$status == 0 || ![string match {*missing or unreadable*} $output]} {
        error "a missing sizes file gave status $status: $output"
    }
}

# The attempt decks use the design's R1 and replica, one instance a unit
test ctat_studies_match_design {
    source sizing/ctat_sizes.tcl
    set handle [open studies/ctat/core_ideal.inc]
    set core [read $handle]
    close $handle
    set handle [open studies/ctat/replica.inc]
    set replica [read $handle]
    close $handle
    foreach {text part prefix} [list $core native Xn $core pfet Xp $replica replica Xr] {
        set model [dict get $ctat_sizes $part model]
        set w [dict get $ctat_sizes $part w]
        set l [dict get $ctat_sizes $part l]
        set want [expr {[dict exists $ctat_sizes $part series] ? [dict get $ctat_sizes $part series] : [dict get $ctat_sizes $part units]}]
        set found [regexp -all -line "^${prefix}\\d+ .*sky130_fd_pr__$model w=$w l=$l\$" $text]
        expect_equal $found $want "$part units of $model $w/$l in the study decks"
    }
}
