# Loop gain and its margins from Middlebrook double-injection wrdata tables

namespace eval loop {
    variable number {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
    variable columns 5
    variable frequency_tolerance 1e-9
    variable degrees [expr {180.0 / acos(-1.0)}]
}

proc loop::finite {value} {
    if {![string is double -strict $value] || [catch {expr {double($value)}} real]} {
        return 0
    }
    return [expr {$real == $real && abs($real) <= 1.7976931348623157e308}]
}

# Complex quotient by Smith's method, to avoid overflow and underflow in the divisor's squared
# magnitude
proc loop::divide {a_re a_im b_re b_im} {
    if {$b_re == 0.0 && $b_im == 0.0} {
        error "division by zero"
    }
    if {abs($b_re) >= abs($b_im)} {
        set ratio [expr {$b_im / $b_re}]
        set scale [expr {$b_re + $b_im * $ratio}]
        return [list [expr {($a_re + $a_im * $ratio) / $scale}] \
            [expr {($a_im - $a_re * $ratio) / $scale}]]
    }
    set ratio [expr {$b_re / $b_im}]
    set scale [expr {$b_re * $ratio + $b_im}]
    return [list [expr {($a_re * $ratio + $a_im) / $scale}] \
        [expr {($a_im * $ratio - $a_re) / $scale}]]
}

# Table reader
proc loop::read_ac {path} {
    variable number
    variable columns

    if {![file exists $path]} {
        error "loop: the table $path does not exist"
    }
    if {![file isfile $path]} {
        error "loop: $path is not a file"
    }
    if {[catch {
        set handle [open $path]
        set text [read $handle]
        close $handle
    } message]} {
        error "loop: cannot read $path: $message"
    }

    set rows {}
    set line_number 0
    set previous ""
    foreach line [split $text \n] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} continue
        if {[llength $fields] != $columns} {
            error "loop: $path line $line_number has [llength $fields] fields, want $columns"
        }
        set row {}
        foreach field $fields {
            if {![regexp $number $field] || ![finite $field]} {
                error "loop: $path line $line_number: \"$field\" is not a finite number"
            }
            lappend row [expr {double($field)}]
        }

        set frequency [lindex $row 0]
        if {$frequency <= 0} {
            error "loop: $path line $line_number: frequency $frequency is not positive"
        }
        if {$previous ne "" && $frequency <= $previous} {
            error "loop: $path line $line_number: frequency $frequency does not rise above $previous"
        }
        set previous $frequency
        lappend rows $row
    }
    if {[llength $rows] < 2} {
        error "loop: $path has [llength $rows] rows, want at least 2"
    }
    return $rows
}

# Loop gain from the voltage and current injection tables
proc loop::response {vpath ipath} {
    variable frequency_tolerance

    set voltages [read_ac $vpath]
    set currents [read_ac $ipath]
    if {[llength $voltages] != [llength $currents]} {
        error "loop: $vpath has [llength $voltages] rows but $ipath has [llength $currents]"
    }

    set response {}
    set index 0
    foreach voltage $voltages current $currents {
        incr index
        lassign $voltage frequency vd_re vd_im vl_re vl_im
        lassign $current frequency_i id_re id_im il_re il_im
        if {abs($frequency - $frequency_i)
                > $frequency_tolerance * max(abs($frequency), abs($frequency_i))} {
            error "loop: row $index is at $frequency Hz in $vpath but $frequency_i Hz in $ipath"
        }

        # Tv = -Vd/Vl and Ti = Id/Il
        if {[catch {divide [expr {-$vd_re}] [expr {-$vd_im}] $vl_re $vl_im} tv]} {
            error "loop: $vpath row $index: the load-side voltage is zero at $frequency Hz"
        }
        if {[catch {divide $id_re $id_im $il_re $il_im} ti]} {
            error "loop: $ipath row $index: the load-side current is zero at $frequency Hz"
        }
        lassign $tv tv_re tv_im
        lassign $ti ti_re ti_im

        # T = (Tv Ti - 1) / (Tv + Ti + 2)
        set top_re [expr {$tv_re * $ti_re - $tv_im * $ti_im - 1.0}]
        set top_im [expr {$tv_re * $ti_im + $tv_im * $ti_re}]
        set bottom_re [expr {$tv_re + $ti_re + 2.0}]
        set bottom_im [expr {$tv_im + $ti_im}]
        if {[catch {divide $top_re $top_im $bottom_re $bottom_im} gain]} {
            error "loop: $vpath and $ipath row $index: Tv + Ti + 2 is zero at $frequency Hz"
        }
        lassign $gain gain_re gain_im
        if {![finite $gain_re] || ![finite $gain_im]} {
            error "loop: $vpath and $ipath row $index: the loop gain at $frequency Hz is not finite"
        }
        lappend response [list $frequency $gain_re $gain_im]
    }
    return $response
}

# Margins of a loop gain given as {f re im} points in rising frequency
proc loop::margins {response} {
    variable degrees

    if {[llength $response] < 2} {
        error "loop: [llength $response] points in the response, want at least 2"
    }

    # log frequency, log magnitude and unwrapped phase
    set xs {}
    set ms {}
    set phases {}
    set index 0
    foreach point $response {
        incr index
        if {[llength $point] != 3} {
            error "loop: point $index of the response has [llength $point] values, want 3"
        }
        foreach value $point {
            if {![finite $value]} {
                error "loop: point $index of the response holds \"$value\", not a finite number"
            }
        }
        lassign $point frequency re im
        if {$frequency <= 0} {
            error "loop: point $index of the response is at frequency $frequency, not positive"
        }
        if {$index > 1 && $frequency <= [lindex $response $index-2 0]} {
            error "loop: point $index of the response does not rise in frequency"
        }
        set magnitude [expr {hypot($re, $im)}]
        if {$magnitude == 0.0 || ![finite $magnitude]} {
            error "loop: |T| is $magnitude at $frequency Hz, so its level in dB is not finite"
        }
        lappend xs [expr {log10($frequency)}]
        lappend ms [expr {log10($magnitude)}]

        set raw [expr {atan2($im, $re) * $degrees}]
        if {$index == 1} {
            set phase [expr {$raw <= -180.0 ? $raw + 360.0 : $raw}]
        } else {
            set phase [expr {$raw + 360.0 * round(($phase - $raw) / 360.0)}]
        }
        lappend phases $phase
    }

    # A point exactly at unity counts as below it, so a touch from above gives two crossings
    # at the same frequency rather than none.
    set crossings 0
    set pm ""
    set fc ""
    set gm ""
    set last [expr {[llength $xs] - 1}]
    for {set a 0; set b 1} {$a < $last} {incr a; incr b} {
        set x_a [lindex $xs $a]
        set x_b [lindex $xs $b]
        set m_a [lindex $ms $a]
        set m_b [lindex $ms $b]
        set p_a [lindex $phases $a]
        set p_b [lindex $phases $b]

        # unity crossings
        if {($m_a > 0.0) != ($m_b > 0.0)} {
            incr crossings
            set t [expr {$m_a / ($m_a - $m_b)}]
            set margin [expr {180.0 + $p_a + $t * ($p_b - $p_a)}]
            if {$pm eq "" || $margin < $pm} {
                set pm $margin
                set fc [expr {10.0 ** ($x_a + $t * ($x_b - $x_a))}]
            }
        }

        # odd multiples of 180 degrees
        set low [expr {min($p_a, $p_b)}]
        set high [expr {max($p_a, $p_b)}]
        set first [expr {int(ceil(($low - 180.0) / 360.0))}]
        set final [expr {int(floor(($high - 180.0) / 360.0))}]
        for {set n $first} {$n <= $final} {incr n} {
            set level [expr {180.0 + 360.0 * $n}]
            if {($p_a > $level) == ($p_b > $level)} continue
            set t [expr {($p_a - $level) / ($p_a - $p_b)}]
            set margin [expr {-20.0 * ($m_a + $t * ($m_b - $m_a))}]
            if {$gm eq "" || $margin < $gm} {
                set gm $margin
            }
        }
    }

    if {!$crossings} {
        set side [expr {[lindex $ms 0] > 0.0 ? "above" : "below"}]
        error "loop: |T| stays $side unity from [lindex $response 0 0] to\
            [lindex $response end 0] Hz"
    }
    set bounded 1
    if {$gm eq ""} {
        set bounded 0
        set gm [expr {-20.0 * [lindex $ms end]}]
    }
    return [dict create dc_db [expr {20.0 * [lindex $ms 0]}] pm_deg $pm fc_hz $fc \
        crossings $crossings gm_db $gm gm_bounded $bounded]
}

# Least of each figure over the stages, with its 1-based stage
proc loop::least {stages} {
    if {![llength $stages]} {
        error "loop: no stages given"
    }
    set result {}
    foreach key {pm_deg gm_db dc_db fc_hz} {
        set stage 0
        foreach margins $stages {
            incr stage
            if {[catch {dict exists $margins $key} present] || !$present} {
                error "loop: stage $stage has no $key"
            }
            set value [dict get $margins $key]
            if {![finite $value]} {
                error "loop: stage $stage $key \"$value\" is not a finite number"
            }
            if {![dict exists $result $key] || $value < [dict get $result $key]} {
                dict set result $key $value
                dict set result ${key}_stage $stage
            }
        }
    }
    return $result
}
