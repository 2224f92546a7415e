# Renkit argument checks, shared by every generator

# Parse "-name value" pairs against a spec of {name kind ?default?}. Kinds: length (um, on the
# 5 nm grid, returned in nm), count (a whole number of at least one), device, ring, kit, name,
# path.
proc renkit::args {generator spec arglist} {
    variable devices
    variable kit
    if {[llength $arglist] % 2} {
        error "$generator: arguments come in -name value pairs, got \"$arglist\""
    }
    set given [dict create]
    foreach {key value} $arglist {
        if {[string index $key 0] ne "-"} {
            error "$generator: expected an option name, got \"$key\""
        }
        dict set given [string range $key 1 end] $value
    }
    set known {}
    set result [dict create]
    foreach item $spec {
        lassign $item name kind default
        lappend known $name
        if {[dict exists $given $name]} {
            set value [dict get $given $name]
        } elseif {[llength $item] > 2} {
            set value $default
        } else {
            error "$generator: missing argument -$name"
        }
        dict set result $name [renkit::check_value $generator $name $kind $value]
    }
    foreach name [dict keys $given] {
        if {$name ni $known} {
            error "$generator: unknown argument -$name (known: [join $known {, }])"
        }
    }
    return $result
}

proc renkit::check_value {generator name kind value} {
    variable devices
    variable kit
    switch -- $kind {
        length {
            if {![string is double -strict $value]} {
                error "$generator: -$name must be a number in um, got \"$value\""
            }
            set nm [expr {$value * 1000.0}]
            set steps [expr {round($nm / 5.0)}]
            if {abs($nm - 5.0 * $steps) > 1e-6} {
                error "$generator: -$name = $value um is off the 5 nm grid"
            }
            if {$steps <= 0} {
                error "$generator: -$name must be positive, got $value"
            }
            return [expr {5 * $steps}]
        }
        count {
            if {![string is double -strict $value]} {
                error "$generator: -$name must be a whole number, got \"$value\""
            }
            if {![string is integer -strict $value] || $value != int($value)} {
                error "$generator: -$name must be a whole number of fingers, got $value"
            }
            if {$value < 1} {
                error "$generator: -$name must be at least 1, got $value"
            }
            return [expr {int($value)}]
        }
        device {
            if {![info exists devices($value)]} {
                error "$generator: unknown device type \"$value\" (known: [join [lsort [array names devices]] {, }])"
            }
            return $value
        }
        ring {
            if {$value ni {ptap ntap dnw}} {
                error "$generator: unknown ring kind \"$value\" (known: ptap, ntap, dnw)"
            }
            return $value
        }
        kit {
            if {$value ne $kit} {
                error "$generator: unknown kit \"$value\"; Renkit draws for $kit only"
            }
            return $value
        }
        path {
            if {$value eq "" || [regexp {[\s;\[\]$]} $value]} {
                error "$generator: -$name must be a folder path without spaces, got \"$value\""
            }
            return $value
        }
        name {
            if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $value]} {
                error "$generator: -$name must be a cell name of letters, digits and underscores, got \"$value\""
            }
            return $value
        }
        default {
            error "$generator: internal error, unknown argument kind $kind"
        }
    }
}

# W and L of a unit finger against the kit's least sizes for the device
proc renkit::check_unit {generator device w l} {
    variable devices
    set limits $devices($device)
    if {$l < [dict get $limits lmin]} {
        error "$generator: L = [renkit::um $l] um is under the least L of $device ([renkit::um [dict get $limits lmin]] um)"
    }
    if {$w < [dict get $limits wmin]} {
        error "$generator: W = [renkit::um $w] um is under the least W of $device ([renkit::um [dict get $limits wmin]] um)"
    }
}

# The finger router spaces diffusions for thin oxide, so thick-oxide devices are refused there
proc renkit::check_thin {generator device} {
    variable devices
    if {[dict exists $devices($device) thick]} {
        error "$generator: draws thin-oxide devices only, and $device is a thick-oxide device"
    }
}

proc renkit::um {nm} {
    return [format %g [expr {$nm / 1000.0}]]
}
