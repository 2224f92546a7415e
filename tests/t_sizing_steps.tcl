# Sizing steps for the kit PNP and the slope factor, and the numpy re-checks

source sizing/pnp.tcl
source sizing/slope_factor.tcl

proc sizing_case {name} {
    return [file join tests cases sizing_steps_$name.csv]
}

# Runs a re-check and returns {status output}, stderr included
proc recheck {script args} {
    set code [catch {exec [python_exe] sizing/recheck/$script.py {*}$args 2>@1} output options]
    set status 0
    if {$code} {
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            error "$script.py did not run: $output"
        }
        set status [lindex [dict get $options -errorcode] end]
    }
    return [list $status $output]
}

proc recheck_figures {result names} {
    lassign $result status output
    expect_equal $status 0 "exit status ($output)"
    set figures {}
    foreach name $names {
        if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
            error "no line $name in: $output"
        }
        dict set figures $name $value
    }
    return $figures
}

proc expect_refused {result pattern} {
    lassign $result status output
    expect_equal $status 1 "exit status ($output)"
    if {![string match $pattern $output]} {
        error "message \"$output\" does not match \"$pattern\""
    }
}

# pnp_slope.py
# The good sweep is VEB = 1.17 V - (T/T0)(1.17 V - 0.65 V) - 4 (kT/q) ln(T/T0) with T0 = 300.15 K,
# so the slope at 27 degC is (0.65 - 4 x 25.865 mV - 1.17) / 300.15 K = -2.0772 mV/K, and the
# law term of x = 1 adds k/q = 0.0862 mV/K to the thesis side only.
test "pnp_slope.py: an ideal sweep gives the thesis's slope, and x = 1 adds k/q" {
    set figures [recheck_figures [recheck pnp_slope --csv [sizing_case veb_good] --law 0] \
        {slope_27_mv_per_k thesis_slope_27_mv_per_k difference_mv_per_k}]
    expect_near [dict get $figures slope_27_mv_per_k] -2.0772 0.0005 slope
    expect_near [dict get $figures thesis_slope_27_mv_per_k] -2.0772 0.0005 "thesis slope"
    expect_near [dict get $figures difference_mv_per_k] 0 0.0005 difference
    set figures [recheck_figures [recheck pnp_slope --csv [sizing_case veb_good] --law 1] \
        {difference_mv_per_k}]
    expect_near [dict get $figures difference_mv_per_k] -0.0862 0.0005 "difference for x = 1"
}

test "pnp_slope.py: a missing file, a garbled point and a missing point are refused" {
    expect_refused [recheck pnp_slope --csv [sizing_case veb_none] --law 0] "*cannot read*"
    expect_refused [recheck pnp_slope --csv [sizing_case veb_garbled] --law 0] \
        "*line 12: veb_v is not a number: '0.61x3'*"
    expect_refused [recheck pnp_slope --csv [sizing_case veb_missing] --law 0] \
        "*misses 60 degC*"
}

# stage_offset.py
# The good offset is n(T) (kT/q) ln 50 at every point but 80 degC, where it is 1.5 mV higher
test "stage_offset.py: the offset follows n(T) (kT/q) ln(NK) but for 1.5 mV at 80 degC" {
    set figures [recheck_figures [recheck stage_offset --offset [sizing_case offset_good] \
        --n [sizing_case n_good] --nk 50] {model_27_v offset_27_v max_difference_mv \
        max_difference_temp_c}]
    # n(27) = 1.68 - 0.0021 x 67 = 1.5393, times 25.865 mV times ln 50
    expect_near [dict get $figures model_27_v] 0.155753 0.00001 "model at 27 degC"
    expect_near [dict get $figures offset_27_v] [dict get $figures model_27_v] 0.000002 \
        "offset at 27 degC"
    expect_near [dict get $figures max_difference_mv] 1.5 0.001 "largest difference"
    expect_equal [dict get $figures max_difference_temp_c] 80 "where"
}

test "stage_offset.py: a missing file, a garbled point, a missing point and NK of 1 are refused" {
    expect_refused [recheck stage_offset --offset [sizing_case offset_none] \
        --n [sizing_case n_good] --nk 50] "*cannot read*"
    expect_refused [recheck stage_offset --offset [sizing_case offset_good] \
        --n [sizing_case n_garbled] --nk 50] "*line 21: n is not a number: 'abc'*"
    expect_refused [recheck stage_offset --offset [sizing_case offset_missing] \
        --n [sizing_case n_good] --nk 50] "*misses -15 degC*"
    expect_refused [recheck stage_offset --offset [sizing_case offset_good] \
        --n [sizing_case n_good] --nk 1] "*--nk must be above 1*"
}

# box_drift.py
# The good sweep is 0.58 V + 1 uV (T - 40)^2: (7.225 mV) / (0.5824125 V x 165 K) = 75.18 ppm/K
test "box_drift.py: the drift agrees with the hand value and with fit::box_drift" {
    set figures [recheck_figures [recheck box_drift --csv [sizing_case vref_good] --drift 75.2] \
        {drift_ppm_per_k difference_ppm_per_k}]
    expect_near [dict get $figures drift_ppm_per_k] 75.1836 0.0001 drift
    set handle [open [sizing_case vref_good]]
    set rows [lrange [split [string trim [read $handle]] \n] 1 end]
    close $handle
    set temps [lmap row $rows {lindex [split $row ,] 0}]
    set values [lmap row $rows {lindex [split $row ,] 1}]
    expect_near [dict get $figures drift_ppm_per_k] [fit::box_drift $temps $values] 0.0001 \
        "against fit::box_drift"
}

test "box_drift.py: a sweep in reverse order gives the same figure" {
    set names {drift_ppm_per_k}
    set forward [recheck_figures [recheck box_drift --csv [sizing_case vref_good] --drift 75.2] $names]
    set reverse [recheck_figures [recheck box_drift --csv [sizing_case vref_reverse] --drift 75.2] $names]
    expect_equal $reverse $forward "reverse against forward"
}

test "box_drift.py: a missing file, a garbled point, a missing point and a wrong figure" {
    expect_refused [recheck box_drift --csv [sizing_case vref_none] --drift 75] "*cannot read*"
    expect_refused [recheck box_drift --csv [sizing_case vref_garbled] --drift 75] \
        "*line 19: vref_v is not a number: '0.58.1'*"
    expect_refused [recheck box_drift --csv [sizing_case vref_missing] --drift 75] \
        "*misses 125 degC*"
    expect_refused [recheck box_drift --csv [sizing_case vref_good] --drift many] \
        "*--drift: not a number*"
    lassign [recheck box_drift --csv [sizing_case vref_good] --drift 60] status output
    expect_equal $status 2 "exit status for a figure 15 ppm/K off ($output)"
}

# steps
test "pnp step: corner zz and kit nokit are refused with no CSV written" {
    set out [scratch sizing_pnp_refused]
    expect_error "*corner zz does not exist in kit sky130A*" {sizing::pnp_step $out sky130A {tt zz}}
    expect_error "*no kit nokit*" {sizing::pnp_step $out nokit {tt}}
    expect_equal [glob -nocomplain -directory $out -type f *.csv */*.csv] {} "files written"
}

test "slope factor step: a weak-inversion pfet_01v8_lvt gives n from 1.2 to 2.0 at 27 degC" {
    set out [scratch sizing_slope_factor]
    set device {model pfet_01v8_lvt w 10 l 1 current 3e-9 exponent 0}
    set result [dict get [sizing::slope_factor_step $out sky130A tt $device] result]
    set n [dict get $result tt n_27]
    if {!($n > 1.2 && $n < 2.0)} {
        error "n at 27 degC is $n"
    }
    set csv [dict get $result csv tt]
    set handle [open $csv]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    expect_equal [lindex $lines 0] temp_c,n header
    expect_equal [llength $lines] 35 "lines"
}
