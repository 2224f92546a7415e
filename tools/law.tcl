# Bias law, line and VREF sensitivity of the CTAT core from ngspice wrdata tables

namespace eval law {
    variable number {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
    variable kelvin 273.15
    variable first -40
    variable last 125
    variable step 5
    variable slack 1e-6
}

proc law::finite {value} {
    if {![string is double -strict $value] || [catch {expr {double($value)}} real]} {
        return 0
    }
    return [expr {$real == $real && abs($real) <= 1.7976931348623157e308}]
}

proc law::positive {what value} {
    if {![finite $value] || $value <= 0} {
        error "law: $what \"$value\" is not a positive finite number"
    }
}

# Table reader
proc law::read_table {path ncolumns} {
    variable number

    if {![string is integer -strict $ncolumns] || $ncolumns < 1} {
        error "law: column count \"$ncolumns\" is not a positive integer"
    }
    if {![file exists $path]} {
        error "law: the table $path does not exist"
    }
    if {![file isfile $path]} {
        error "law: $path is not a file"
    }
    if {[catch {
        set handle [open $path]
        set text [read $handle]
        close $handle
    } message]} {
        error "law: cannot read $path: $message"
    }

    set rows {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} continue
        if {[llength $fields] != $ncolumns} {
            error "law: $path line $line_number has [llength $fields] columns, want $ncolumns"
        }
        set row {}
        foreach field $fields {
            if {![regexp $number $field] || ![finite $field]} {
                error "law: $path line $line_number: \"$field\" is not a finite number"
            }
            lappend row [expr {double($field)}]
        }
        lappend rows $row
    }
    if {![llength $rows]} {
        error "law: the table $path is empty"
    }
    return $rows
}

# Least-squares slope of ys against xs
proc law::slope {xs ys} {
    set count [llength $xs]
    if {$count < 2} {
        error "law: fewer than two points to fit"
    }
    set mean_x [expr {[tcl::mathop::+ {*}$xs] / double($count)}]
    set mean_y [expr {[tcl::mathop::+ {*}$ys] / double($count)}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    return [expr {$sxy / $sxx}]
}

# Bias law exponents
proc law::exponents {temps currents} {
    variable kelvin
    variable first
    variable last
    variable step
    variable slack

    if {[llength $temps] != [llength $currents]} {
        error "law: [llength $temps] temperatures but [llength $currents] currents"
    }

    # place every point on the grid
    set slots [expr {($last - $first) / $step + 1}]
    set points {}
    foreach temp $temps current $currents {
        if {![finite $temp]} {
            error "law: temperature \"$temp\" is not a finite number"
        }
        positive "current at $temp degC" $current
        set index [expr {round(($temp - $first) / double($step))}]
        if {$index < 0 || $index >= $slots
                || abs($temp - ($first + $index * $step)) > $slack} {
            error "law: $temp degC is off the grid $first to $last degC in $step degC steps"
        }
        if {[dict exists $points $index]} {
            error "law: [expr {$first + $index * $step}] degC appears twice in the sweep"
        }
        dict set points $index [list [expr {$first + $index * $step}] \
            [expr {double($temp)}] [expr {double($current)}]]
    }
    set missing {}
    for {set index 0} {$index < $slots} {incr index} {
        if {![dict exists $points $index]} {
            lappend missing [expr {$first + $index * $step}]
        }
    }
    if {[llength $missing]} {
        error "law: the sweep lacks [join $missing {, }] degC"
    }

    # Points are summed in grid order, so the result does not depend on the order given.
    set ordered [lsort -integer [dict keys $points]]

    # 27 degC is off the grid, so cold fits -40 to 25 degC and hot 30 to 125 degC
    set result {}
    foreach {half from to} {cold -40 27 hot 27 125} {
        set xs {}
        set ys {}
        foreach index $ordered {
            lassign [dict get $points $index] grid temp current
            if {$grid < $from || $grid > $to} continue
            lappend xs [expr {log($temp + $kelvin)}]
            lappend ys [expr {log($current)}]
        }
        dict set result $half [slope $xs $ys]
    }
    return $result
}

# Exponents of a two-column sweep file, temperature and current; ngspice writes currents with
# either sign, so their magnitudes are fitted
proc law::sweep_exponents {path} {
    set rows [read_table $path 2]
    return [exponents [lmap row $rows {lindex $row 0}] [lmap row $rows {expr {abs([lindex $row 1])}}]]
}

# Problems of the two exponents against TARGET plus or minus HALFWIDTH, inclusive
proc law::band_check {exponents target halfwidth} {
    if {![finite $target]} {
        error "law: target \"$target\" is not a finite number"
    }
    if {![finite $halfwidth] || $halfwidth < 0} {
        error "law: half-width \"$halfwidth\" is not a finite number of at least 0"
    }
    set low [expr {$target - $halfwidth}]
    set high [expr {$target + $halfwidth}]
    set problems {}
    foreach half {cold hot} {
        if {![dict exists $exponents $half]} {
            error "law: no $half exponent given"
        }
        set value [dict get $exponents $half]
        if {![finite $value]} {
            error "law: $half exponent \"$value\" is not a finite number"
        }
        if {$value < $low || $value > $high} {
            lappend problems [format "%s exponent %.6g is outside %.6g to %.6g" \
                $half $value $low $high]
        }
    }
    return $problems
}

# Both points checked and returned lower supply first
proc law::pair {what x1 i1 x2 i2} {
    positive $what $x1
    positive $what $x2
    positive current $i1
    positive current $i2
    if {$x1 == $x2} {
        error "law: both points are at $what $x1"
    }
    if {$x1 > $x2} {
        return [list $x2 $i2 $x1 $i1]
    }
    return [list $x1 $i1 $x2 $i2]
}

# Current change with supply in %/V
proc law::line_pct_per_v {v1 i1 v2 i2} {
    lassign [pair supply $v1 $i1 $v2 $i2] v_low i_low v_high i_high
    set mean [expr {($i_low + $i_high) / 2.0}]
    return [expr {abs(100.0 * ($i_high - $i_low) / $mean / ($v_high - $v_low))}]
}

# Relative current change per volt of X
proc law::sensitivity {x1 i1 x2 i2} {
    lassign [pair voltage $x1 $i1 $x2 $i2] x_low i_low x_high i_high
    return [expr {abs(log($i_high / $i_low) / ($x_high - $x_low))}]
}
