# Line sensitivity and supply rejection of Vref from ngspice tables of the chain_line and
# chain_psrr benches

source [file join [file dirname [info script]] law.tcl]

namespace eval supply {
    variable low 1.1
    variable high 1.3
    variable slack 1e-6
    variable dc_frequency 1.0
    variable check_frequency 1e3
}

# Vref at each supply from a two-column table "VDD VREF". Returns a dict of supply to Vref; a
# supply that appears twice is an error.
proc supply::read_points {path} {
    set points {}
    foreach row [law::read_table $path 2] {
        lassign $row vdd vref
        set key [format %.6f $vdd]
        if {[dict exists $points $key]} {
            error "supply: $path holds the supply $vdd V twice"
        }
        dict set points $key $vref
    }
    return $points
}

# Vref at SUPPLY from POINTS, or an error naming the missing supply point
proc supply::at {points supply path} {
    variable slack
    dict for {key vref} $points {
        if {abs($key - $supply) <= $slack} {
            return $vref
        }
    }
    error "supply: $path has no point at $supply V (it has [join [lmap key [dict keys $points] {format %g $key}] {, }] V); the run at that supply did not finish"
}

# Vref's change from the low to the high supply end, in mV per V, from the table at PATH
proc supply::line_mv_per_v {path} {
    variable low
    variable high
    set points [read_points $path]
    set v_low [at $points $low $path]
    set v_high [at $points $high $path]
    return [expr {1000.0 * ($v_high - $v_low) / ($high - $low)}]
}

# Rejection in dB of a transfer whose magnitude is MAGNITUDE (volts of Vref per volt of VDD)
proc supply::rejection_db {magnitude} {
    if {![law::finite $magnitude] || $magnitude <= 0} {
        error "supply: the transfer's magnitude \"$magnitude\" is not a positive finite number"
    }
    return [expr {-20.0 * log10($magnitude)}]
}

# The rejection at DC (the first frequency, which must be at most 1 Hz) and at 1 kHz from a
# wrdata table "FREQUENCY RE IM" of Vref with 1 V of AC on VDD. Returns a dict dc_db, 1k_db.
proc supply::rejection {path} {
    variable dc_frequency
    variable check_frequency
    variable slack
    set rows [law::read_table $path 3]
    set previous ""
    set at_check ""
    foreach row $rows {
        lassign $row frequency re im
        if {$frequency <= 0} {
            error "supply: $path: frequency $frequency is not positive"
        }
        if {$previous ne "" && $frequency <= $previous} {
            error "supply: $path: frequency $frequency does not rise above $previous"
        }
        set previous $frequency
        if {abs($frequency - $check_frequency) <= $slack * $check_frequency} {
            set at_check [expr {hypot($re, $im)}]
        }
    }
    lassign [lindex $rows 0] first re im
    if {$first > $dc_frequency} {
        error "supply: $path starts at $first Hz, above the $dc_frequency Hz that stands for DC"
    }
    if {$at_check eq ""} {
        error "supply: $path has no point at [format %g $check_frequency] Hz"
    }
    return [dict create dc_db [rejection_db [expr {hypot($re, $im)}]] 1k_db [rejection_db $at_check]]
}

# The operating point file "VREF HALF" of the AC run: Vref inside WINDOW and the divider's node
# at half of it within TOLERANCE volts, or the AC ran about a state that is not the chain's
proc supply::check_op {path {window {0.5 0.7}} {tolerance 0.002}} {
    set rows [law::read_table $path 2]
    if {[llength $rows] != 1} {
        error "supply: $path has [llength $rows] rows, want 1"
    }
    lassign [lindex $rows 0] vref half
    lassign $window least most
    if {$vref < $least || $vref > $most} {
        error "supply: Vref at the operating point is $vref V, outside $least to $most V (the chain's dead state or no state at all)"
    }
    if {abs($half - $vref / 2.0) > $tolerance} {
        error "supply: the divider sits at $half V against half of Vref, [expr {$vref / 2.0}] V; the operating point has not settled"
    }
    return $vref
}
