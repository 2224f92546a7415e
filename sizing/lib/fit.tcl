# Fits on temperature sweeps: box drift, slope and bow, power-law exponent, best candidate

source [file join [file dirname [info script]] .. .. tools figures.tcl]

namespace eval fit {
    variable kelvin 273.15
}

proc fit::numbers {what values} {
    if {![llength $values]} {
        error "fit: $what is empty"
    }
    set index 0
    foreach value $values {
        if {![regexp $figures::number $value] || ![figures::finite $value]} {
            error "fit: $what point $index is not a number: \"$value\""
        }
        incr index
    }
}

# Checks that TEMPS are the whole grid FROM to TO in STEP (any order, each once) and returns
# the pairs sorted by temperature.
proc fit::sweep {temps values {from -40} {to 125} {step 5}} {
    numbers temperatures $temps
    numbers values $values
    if {[llength $temps] != [llength $values]} {
        error "fit: [llength $temps] temperatures but [llength $values] values"
    }
    set pairs {}
    set seen {}
    foreach temp $temps value $values {
        set key [format %.3f $temp]
        if {[dict exists $seen $key]} {
            error "fit: temperature $temp appears twice"
        }
        dict set seen $key 1
        lappend pairs [list [expr {double($temp)}] [expr {double($value)}]]
    }
    set missing {}
    set count [expr {int(round(($to - $from) / double($step)))}]
    for {set index 0} {$index <= $count} {incr index} {
        set key [format %.3f [expr {$from + $index * $step}]]
        if {![dict exists $seen $key]} {
            lappend missing [expr {$from + $index * $step}]
        }
        dict unset seen $key
    }
    set problems {}
    if {[llength $missing]} {
        lappend problems "misses [join $missing {, }] degC"
    }
    if {[dict size $seen]} {
        lappend problems "has points off the grid: [join [dict keys $seen] {, }] degC"
    }
    if {[llength $problems]} {
        error "fit: the sweep [join $problems { and }]"
    }
    return [lsort -real -index 0 $pairs]
}

# (max - min) / (mean x span) in ppm/K, on the whole -40 to 125 degC grid
proc fit::box_drift {temps values} {
    set pairs [sweep $temps $values]
    set list [lmap pair $pairs {lindex $pair 1}]
    set low [tcl::mathfunc::min {*}$list]
    set high [tcl::mathfunc::max {*}$list]
    set mean [expr {[tcl::mathop::+ {*}$list] / [llength $list]}]
    if {$mean <= 0} {
        error "fit: the mean of the sweep is $mean, so no drift in ppm/K"
    }
    set span [expr {[lindex $pairs end 0] - [lindex $pairs 0 0]}]
    return [expr {($high - $low) / ($mean * $span) * 1e6}]
}

# Value at TEMP, linear between the grid points either side
proc fit::at {temps values temp} {
    set pairs [sweep $temps $values]
    foreach low [lrange $pairs 0 end-1] high [lrange $pairs 1 end] {
        lassign $low t0 v0
        lassign $high t1 v1
        if {$temp >= $t0 - 1e-9 && $temp <= $t1 + 1e-9} {
            return [expr {$v0 + ($v1 - $v0) * ($temp - $t0) / ($t1 - $t0)}]
        }
    }
    error "fit: $temp degC is outside the sweep"
}

# Slope at TEMP from a quadratic through the grid points within 12.5 K of it
proc fit::slope_at {temps values temp} {
    set xs {}
    set ys {}
    foreach pair [sweep $temps $values] {
        lassign $pair t v
        if {abs($t - $temp) <= 12.5} {
            lappend xs [expr {$t - $temp}]
            lappend ys $v
        }
    }
    if {[llength $xs] < 3} {
        error "fit: fewer than three points near $temp degC"
    }
    # normal equations of y = a + b x + c x^2; b is the slope at TEMP
    set s0 0.0; set s1 0.0; set s2 0.0; set s3 0.0; set s4 0.0
    set t0 0.0; set t1 0.0; set t2 0.0
    foreach x $xs y $ys {
        set s0 [expr {$s0 + 1}]
        set s1 [expr {$s1 + $x}]
        set s2 [expr {$s2 + $x ** 2}]
        set s3 [expr {$s3 + $x ** 3}]
        set s4 [expr {$s4 + $x ** 4}]
        set t0 [expr {$t0 + $y}]
        set t1 [expr {$t1 + $x * $y}]
        set t2 [expr {$t2 + $x * $x * $y}]
    }
    set det [expr {$s0 * ($s2 * $s4 - $s3 * $s3) - $s1 * ($s1 * $s4 - $s3 * $s2) + $s2 * ($s1 * $s3 - $s2 * $s2)}]
    set det_b [expr {$s0 * ($t1 * $s4 - $s3 * $t2) - $t0 * ($s1 * $s4 - $s3 * $s2) + $s2 * ($s1 * $t2 - $t1 * $s2)}]
    return [expr {$det_b / $det}]
}

# End-to-end slope (per K), least-squares slope and intercept at 0 K, the slope at 27 degC and
# the bow: the signed distance from the end-to-end line that is
# largest in size.
proc fit::line {temps values} {
    variable kelvin
    set pairs [sweep $temps $values]
    lassign [lindex $pairs 0] t0 v0
    lassign [lindex $pairs end] t1 v1
    set slope [expr {($v1 - $v0) / ($t1 - $t0)}]
    set bow 0.0
    foreach pair $pairs {
        lassign $pair temp value
        set distance [expr {$value - ($v0 + $slope * ($temp - $t0))}]
        if {abs($distance) > abs($bow)} {
            set bow $distance
        }
    }
    set count [llength $pairs]
    set sum_x 0.0; set sum_y 0.0; set sum_xx 0.0; set sum_xy 0.0
    foreach pair $pairs {
        lassign $pair temp value
        set x [expr {$temp + $kelvin}]
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $value}]
        set sum_xx [expr {$sum_xx + $x * $x}]
        set sum_xy [expr {$sum_xy + $x * $value}]
    }
    set fitted [expr {($count * $sum_xy - $sum_x * $sum_y) / ($count * $sum_xx - $sum_x * $sum_x)}]
    set intercept [expr {($sum_y - $fitted * $sum_x) / $count}]
    set room [slope_at $temps $values 27]
    return [dict create slope $slope fitted_slope $fitted intercept_0k $intercept \
        slope_27 $room bow $bow]
}

# Exponent x of I proportional to T^x (T in K), least squares on ln I over FROM to TO degC
proc fit::exponent {temps currents from to} {
    set pairs [sweep $temps $currents]
    set xs {}
    set ys {}
    foreach pair $pairs {
        lassign $pair temp current
        if {$temp < $from - 1e-6 || $temp > $to + 1e-6} continue
        if {$current <= 0} {
            error "fit: current $current at $temp degC is not positive"
        }
        lappend xs [expr {log($temp + $fit::kelvin)}]
        lappend ys [expr {log($current)}]
    }
    if {[llength $xs] < 2} {
        error "fit: fewer than two points from $from to $to degC"
    }
    set count [llength $xs]
    set mean_x [expr {[tcl::mathop::+ {*}$xs] / $count}]
    set mean_y [expr {[tcl::mathop::+ {*}$ys] / $count}]
    set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    return [expr {$sxy / $sxx}]
}

# The candidate whose SCORE is least. CANDIDATES is a list of dicts; a tie goes to the one
# whose KEY sorts first, so the answer does not depend on the order given.
proc fit::best {candidates score key} {
    if {![llength $candidates]} {
        error "fit: no candidates to choose from"
    }
    set best {}
    foreach candidate $candidates {
        foreach field [list $score $key] {
            if {![dict exists $candidate $field]} {
                error "fit: a candidate has no $field: $candidate"
            }
        }
        set value [dict get $candidate $score]
        if {![regexp $figures::number $value] || ![figures::finite $value]} {
            error "fit: candidate [dict get $candidate $key] has $score \"$value\""
        }
        if {$best eq ""} {
            set best $candidate
            continue
        }
        set held [dict get $best $score]
        if {$value < $held || ($value == $held
                && [string compare [dict get $candidate $key] [dict get $best $key]] < 0)} {
            set best $candidate
        }
    }
    return $best
}

# 1 when the box drift of the sweep is at most LIMIT ppm/K
proc fit::drift_within {temps values limit} {
    numbers limit [list $limit]
    return [expr {[box_drift $temps $values] <= $limit}]
}
