# renkit::mimcap: a cap_mim_m3_1 of square unit plates on one met3 bottom plate

namespace eval renkit {
    variable rule
    array set rule {
        capm.1    1000
        capm.2a    840
        capm.3     140
        capm.4     140
        via3.1    200
        via3.4      60
        m4.3        65
    }

    # cap_mim_m3_1 at the nominal corners: ca in fF/um2 and dw in nm (parameters_cap_nom.spice)
    variable mim_ca 2.0
    variable mim_dw 150

    # Neither DRC deck limits the size of a plate. The kit's own Magic device generator draws
    # cap_mim_m3_1 up to 30 um a side, so we keep to that.
    variable mim_largest 30000

    # A quarter-picofarad plate by default, so 0.25 pF steps come out whole
    variable mim_unit 11.03
    variable mim_most_plates 1024
}

# Model capacitance of one square plate of side nm, in fF
proc renkit::mim_plate_ff {side} {
    variable mim_ca
    variable mim_dw
    set wide [expr {($side + $mim_dw) / 1000.0}]
    return [expr {$mim_ca * $wide * $wide}]
}

proc renkit::mim_positive {name value} {
    if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
        error "mimcap: -$name must be a number, got \"$value\""
    }
    if {$value <= 0} {
        error "mimcap: -$name must be positive, got $value"
    }
    return [expr {double($value)}]
}

# Rows and columns for count plates. A row count that would leave a whole row empty is skipped.
# The outline nearest the aspect wins, then the one with fewer empty slots, then the wider one.
proc renkit::mim_grid {count side aspect} {
    variable rule
    set best {}
    for {set rows 1} {$rows <= $count} {incr rows} {
        set columns [expr {($count + $rows - 1) / $rows}]
        if {$rows > 1 && ($count + $rows - 2) / ($rows - 1) == $columns} continue
        set width [expr {$columns * $side + ($columns - 1) * $rule(capm.2a) + 2 * $rule(capm.3)}]
        set height [expr {$rows * $side + ($rows - 1) * $rule(capm.2a) + 2 * $rule(capm.3)}]
        set miss [expr {abs(log(double($width) / $height / $aspect))}]
        set score [list $miss [expr {$rows * $columns - $count}] [expr {-$columns}]]
        if {$best eq "" || [renkit::mim_better $score [lindex $best 0]]} {
            set best [list $score $rows $columns]
        }
    }
    return [lrange $best 1 2]
}

proc renkit::mim_better {score other} {
    foreach a $score b $other {
        if {abs($a - $b) > 1e-9} {return [expr {$a < $b}]}
    }
    return 0
}

proc renkit::mimcap_plan {arglist} {
    variable rule
    variable mim_unit
    variable mim_largest
    variable mim_most_plates

    # -c and -aspect are plain numbers, which the shared kinds do not cover
    if {[llength $arglist] % 2} {
        error "mimcap: arguments come in -name value pairs, got \"$arglist\""
    }
    set known {name c aspect unit kit dir}
    set numbers [dict create]
    set others {}
    foreach {key value} $arglist {
        set name [string range $key 1 end]
        if {[string index $key 0] ne "-" || $name ni $known} {
            error "mimcap: unknown argument $key (known: -[join $known {, -}])"
        }
        if {$name in {c aspect}} {
            dict set numbers $name $value
        } else {
            lappend others $key $value
        }
    }
    foreach name {c aspect} {
        if {![dict exists $numbers $name]} {
            error "mimcap: missing argument -$name"
        }
        set $name [renkit::mim_positive $name [dict get $numbers $name]]
    }
    set options [renkit::args mimcap [list \
        {name name} \
        [list unit length $mim_unit] \
        {kit kit sky130A} \
        {dir path .} \
    ] $others]
    dict with options {}

    # Plate size and count
    if {$unit < $rule(capm.1)} {
        error "mimcap: -unit = [renkit::um $unit] um is under the least capm width ([renkit::um $rule(capm.1)] um, capm.1)"
    }
    if {$unit > $mim_largest} {
        error "mimcap: -unit = [renkit::um $unit] um is over the largest plate the kit draws ([renkit::um $mim_largest] um)"
    }
    set plate [renkit::mim_plate_ff $unit]
    set wanted [expr {$c * 1000.0}]
    if {$wanted < $plate * (1 - 1e-9)} {
        error "mimcap: -c = $c pF is below one plate of [renkit::um $unit] um ([format %.6g [expr {$plate / 1000.0}]] pF)"
    }
    set count [expr {round($wanted / $plate)}]
    if {$count > $mim_most_plates} {
        error "mimcap: -c = $c pF needs $count plates of [renkit::um $unit] um, more than $mim_most_plates; use a larger -unit"
    }
    lassign [renkit::mim_grid $count $unit $aspect] rows columns

    # Plates fill the rows from the bottom, left first
    set size [renkit::um $unit]
    set attributes "model=cap_mim_m3_1 W=$size L=$size MF=1 spiceprefix=X"
    set instances {}
    set slots {}
    set index 0
    for {set row 0} {$row < $rows && $index < $count} {incr row} {
        set line {}
        for {set column 0} {$column < $columns && $index < $count} {incr column} {
            lappend line [list C$index sky130_fd_pr/cap_mim_m3_1.sym $attributes {c0 TOP c1 BOT}]
            lappend slots [list $row $column]
            incr index
        }
        lappend instances $line
    }
    set total [format %.4f [expr {$count * $plate / 1000.0}]]
    return [dict create cell $name dir $dir ports {TOP BOT} symbol rk_mimcap \
        unit $unit count $count rows $rows columns $columns slots $slots \
        instances $instances \
        summary "$count [expr {$count == 1 ? "plate" : "plates"}] of cap_mim_m3_1 ($size x $size um) in $rows x $columns, $total pF by the model"]
}

# Layers: one met3 sheet for BOT, each capm plate with a mimcc strip down its middle, and met4
# strips joining the strips of each column and the columns across the middle for TOP
proc renkit::mimcap {args} {
    variable rule
    set plan [renkit::mimcap_plan $args]
    dict with plan {}
    set pitch [expr {$unit + $rule(capm.2a)}]
    set edge $rule(capm.3)
    set width [expr {$columns * $pitch - $rule(capm.2a) + 2 * $edge}]
    set height [expr {$rows * $pitch - $rule(capm.2a) + 2 * $edge}]

    # mimcc is the via3 cut with its met3 enclosure, kept capm.4 - via3.4 inside the plate.
    # met4 clears the cut by m4.3 on every side.
    set half_contact [expr {$rule(via3.1) / 2 + $rule(via3.4)}]
    set inset [expr {$rule(capm.4) - $rule(via3.4)}]
    set half_strap [expr {$rule(via3.1) / 2 + $rule(m4.3)}]
    set strap_end [expr {$half_strap - $half_contact}]
    set middle [expr {($unit / 10) * 5}]

    load $cell -silent
    select top cell
    erase
    box values 0 0 0 0

    renkit::rect m3 0 0 $width $height
    foreach slot $slots {
        lassign $slot row column
        set x [expr {$edge + $column * $pitch}]
        set y [expr {$edge + $row * $pitch}]
        renkit::rect mimcap $x $y [expr {$x + $unit}] [expr {$y + $unit}]
    }

    # met4 first, so that the contacts painted over it stay contacts
    set low [expr {$edge + $inset - $strap_end}]
    set high [expr {$edge + ($rows - 1) * $pitch + $unit - $inset + $strap_end}]
    set centres {}
    for {set column 0} {$column < $columns} {incr column} {
        set centre [expr {$edge + $column * $pitch + $middle}]
        lappend centres $centre
        renkit::rect m4 [expr {$centre - $half_strap}] $low [expr {$centre + $half_strap}] $high
    }
    set across [expr {($height / 10) * 5}]
    set top_box [list [expr {[lindex $centres 0] - $half_strap}] [expr {$across - $half_strap}] \
        [expr {[lindex $centres end] + $half_strap}] [expr {$across + $half_strap}]]
    if {$columns > 1} {
        renkit::rect m4 {*}$top_box
    } else {
        set top_box [list [expr {[lindex $centres 0] - $half_strap}] $low [expr {[lindex $centres 0] + $half_strap}] $high]
    }
    foreach slot $slots {
        lassign $slot row column
        set centre [lindex $centres $column]
        set y [expr {$edge + $row * $pitch}]
        renkit::rect mimcc [expr {$centre - $half_contact}] [expr {$y + $inset}] \
            [expr {$centre + $half_contact}] [expr {$y + $unit - $inset}]
    }

    renkit::label_port TOP m4 {*}$top_box 1
    renkit::label_port BOT m3 0 0 $edge $height 2

    select top cell
    set path [file join $dir $cell.mag]
    save $path
    return $path
}
