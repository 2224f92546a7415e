# renkit::pnp_array: a 1:8 array of pnp_05v5 units, D1 at the centre of D2, in a ring of dummies

array set renkit::rule {
    nwell.2a 1270
}

namespace eval renkit {
    # Units the kit has a model for, by emitter side (nm), with the n-well base of the kit's own
    # unit. We keep that base size, because the model's base-collector capacitance is computed
    # from it.
    variable pnp_units
    array set pnp_units {
        3400 {model pnp_05v5_W3p40L3p40 nbase 5170}
        680  {model pnp_05v5_W0p68L0p68 nbase 2450}
    }

    # Emitter edge to the base tap, as in the kit's units
    variable pnp_base_gap 345
}

proc renkit::pnp_array_plan {arglist} {
    variable pnp_units
    set options [renkit::args pnp_array {
        {name name}
        {emitter length}
        {d1 count}
        {d2 count}
        {kit kit sky130A}
        {dir path .}
    } $arglist]
    dict with options {}
    if {$d1 != 1 || $d2 != 8} {
        error "pnp_array: draws 1:8 arrays only (-d1 1 -d2 8), got -d1 $d1 -d2 $d2"
    }
    if {![info exists pnp_units($emitter)]} {
        set sizes [lmap size [lsort -integer -decreasing [array names pnp_units]] {renkit::um $size}]
        error "pnp_array: the kit has no pnp_05v5 model for a [renkit::um $emitter] um emitter\
            (its emitters are [join $sizes { and }] um square)"
    }
    set model [dict get $pnp_units($emitter) model]

    # D1 and D2 from the planner in a 3 x 3 core, then a ring of dummies around it
    set core [renkit::plan_grid [list $d1 $d2] 3 3]
    set grid [list {-1 -1 -1 -1 -1}]
    foreach line $core {
        lappend grid [concat -1 $line -1]
    }
    lappend grid {-1 -1 -1 -1 -1}

    # D1 is Q1, D2 is Q2 to Q9
    set attributes "model=$model m=1 spiceprefix=X"
    set rows {}
    set next [list 0 $d1]
    set dummies 0
    foreach line $grid {
        set row {}
        foreach group $line {
            if {$group < 0} {
                set instance QD[incr dummies]
                set emitter_net B
            } else {
                set instance Q[expr {[lindex $next $group] + 1}]
                lset next $group [expr {[lindex $next $group] + 1}]
                set emitter_net [lindex {E1 E2} $group]
            }
            lappend row [list $instance sky130_fd_pr/pnp_05v5.sym $attributes \
                [list collector C base B emitter $emitter_net]]
        }
        lappend rows $row
    }
    return [dict create cell $name dir $dir emitter $emitter model $model \
        nbase [dict get $pnp_units($emitter) nbase] ports {E1 E2 B C} symbol rk_pnp_array \
        grid $grid instances $rows \
        summary "1:8 array of $model, D1 at the centre of D2, $dummies dummies with emitter and base on B"]
}

# Unit geometry about a unit's centre and the array's pitch, in nm. Every value is checked here,
# before the cell is started.
proc renkit::pnp_geometry {plan} {
    variable rule
    variable pnp_base_gap
    variable track_pitch
    variable via1_size
    variable via2_size
    variable via2_end
    set band [renkit::ring_band]
    set half [expr {[dict get $plan emitter] / 2}]
    set well [expr {[dict get $plan nbase] / 2}]
    set base_in [expr {$half + $pnp_base_gap}]
    set base_out [expr {$base_in + $band}]
    set metal_inset [expr {$rule(licon.5c) - $rule(m1.4)}]
    set track_offset [expr {$track_pitch / 2}]

    # Emitter pad wide enough for a via1 on a track either side of the centre
    set pad [expr {max($half, $track_offset + $via1_size / 2 + $rule(via.5a))}]
    set pitch [expr {2 * $well + $rule(nwell.2a)}]
    set tap_half [expr {$band / 2}]

    # Every active unit sees a collector line in each gap around it. The outer ring only faces
    # dummies, so it sits at the least tap to well space.
    set ring [expr {2 * $pitch + $well + $rule(difftap.11)}]

    if {$well - $base_out < $rule(difftap.10)} {
        error "pnp_array: internal error, the base tap is [expr {$well - $base_out}] nm inside the n-well"
    }
    if {$base_in + $metal_inset - $pad < $rule(m1.2)} {
        error "pnp_array: internal error, the emitter pad is too close to the base ring"
    }
    if {$pitch / 2 - $tap_half - $well < $rule(difftap.11)} {
        error "pnp_array: internal error, the collector tap is too close to the n-well"
    }
    foreach value [list $half $well $pitch [expr {$pitch / 2}] $ring] {
        if {$value % 5} {
            error "pnp_array: internal error, $value nm is off the 5 nm grid"
        }
    }
    return [dict create half $half well $well base_in $base_in base_out $base_out \
        ring_metal [expr {$base_out - $metal_inset}] pad $pad pitch $pitch tap_half $tap_half \
        ring $ring track_offset $track_offset track_reach [expr {$via2_size / 2 + $via2_end}]]
}

proc renkit::pnp_via1 {x y} {
    variable via1_size
    set half [expr {$via1_size / 2}]
    renkit::rect via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc renkit::pnp_via2 {x y} {
    variable via2_size
    set half [expr {$via2_size / 2}]
    renkit::rect via2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# A met2 track at y from x1 to x2, as wide as a via2 and reaching past the outermost vias
proc renkit::pnp_track {x1 x2 y reach} {
    variable via2_size
    set half [expr {$via2_size / 2}]
    renkit::rect m2 [expr {$x1 - $reach}] [expr {$y - $half}] [expr {$x2 + $reach}] [expr {$y + $half}]
}

# One unit at (x, y): n-well base with its tap ring, the emitter with its contacts and met1 pad.
# A dummy's met1 covers the whole unit, which ties its emitter to the base.
proc renkit::pnp_unit {geometry x y dummy} {
    variable rule
    dict with geometry {}
    renkit::rect nbase [expr {$x - $well}] [expr {$y - $well}] [expr {$x + $well}] [expr {$y + $well}]
    renkit::rect pdiff [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    set inset [expr {$half - $rule(licon.5c)}]
    set box [list [expr {$x - $inset}] [expr {$y - $inset}] [expr {$x + $inset}] [expr {$y + $inset}]]
    renkit::rect pdc {*}$box
    set li [expr {$inset + $rule(li.5)}]
    renkit::rect li [expr {$x - $li}] [expr {$y - $li}] [expr {$x + $li}] [expr {$y + $li}]
    renkit::rect mcon {*}$box
    set metal [expr {$dummy ? $ring_metal : $pad}]
    renkit::rect m1 [expr {$x - $metal}] [expr {$y - $metal}] [expr {$x + $metal}] [expr {$y + $metal}]
    renkit::ring_band_draw nsd nsc [expr {$x - $base_in}] [expr {$y - $base_in}] [expr {$x + $base_in}] [expr {$y + $base_in}]
}

# Collector tap lines in the gaps between units. They join the outer ring, and their contacts
# stop well short of every crossing so that no two contact rows meet there.
proc renkit::pnp_collector_lines {geometry} {
    variable rule
    dict with geometry {}
    set contact_half [expr {$rule(licon.1) / 2}]
    set li_half [expr {$tap_half - ([renkit::ring_band] - $rule(li.1)) / 2 + 5}]
    set stop [expr {$rule(licon.5c) + $rule(licon.1)}]
    set centres {}
    for {set gap 0} {$gap < 4} {incr gap} {
        lappend centres [expr {(2 * $gap - 3) * $pitch / 2}]
    }
    set edges [list -$ring]
    foreach centre $centres {
        lappend edges [expr {$centre - $tap_half}] [expr {$centre + $tap_half}]
    }
    lappend edges $ring
    set reach [expr {$ring + 2 * $rule(li.5)}]

    foreach centre $centres {
        renkit::rect psd -$ring [expr {$centre - $tap_half}] $ring [expr {$centre + $tap_half}]
        renkit::rect psd [expr {$centre - $tap_half}] -$ring [expr {$centre + $tap_half}] $ring
        renkit::rect li -$reach [expr {$centre - $li_half}] $reach [expr {$centre + $li_half}]
        renkit::rect li [expr {$centre - $li_half}] -$reach [expr {$centre + $li_half}] $reach
        foreach {start end} $edges {
            set from [expr {$start + $stop}]
            set to [expr {$end - $stop}]
            renkit::rect psc $from [expr {$centre - $contact_half}] $to [expr {$centre + $contact_half}]
            renkit::rect psc [expr {$centre - $contact_half}] $from [expr {$centre + $contact_half}] $to
        }
    }
}

proc renkit::pnp_array {args} {
    variable trunk_pitch
    variable trunk_width
    set plan [renkit::pnp_array_plan $args]
    set geometry [renkit::pnp_geometry $plan]
    dict with plan {}
    dict with geometry {}
    set band [renkit::ring_band]
    set outer [expr {$ring + $band}]
    set centres {}
    for {set index 0} {$index < 5} {incr index} {
        lappend centres [expr {($index - 2) * $pitch}]
    }

    # Trunks over the middle column, in port order
    set trunk_x {}
    foreach index {0 1 2} {
        lappend trunk_x [expr {($index - 1) * $trunk_pitch}]
    }

    # Emitter tracks: one per net in a row, two in the middle row (E1 below, E2 above)
    set tracks {}
    foreach row {1 2 3} {
        set nets {}
        foreach column {1 2 3} {
            set net [lindex {E1 E2} [lindex $grid $row $column]]
            dict lappend nets $net [lindex $centres $column]
        }
        set shared [expr {[dict size $nets] > 1}]
        dict for {net xs} $nets {
            set offset 0
            if {$shared} {
                set offset [expr {$net eq "E1" ? -$track_offset : $track_offset}]
            }
            set trunk [lindex $trunk_x [lsearch -exact $ports $net]]
            lappend tracks [list $net [expr {[lindex $centres $row] + $offset}] $xs $trunk]
        }
    }

    # Start the cell only now, so a bad plan leaves nothing behind
    load $cell -silent
    select top cell
    erase
    box values 0 0 0 0

    # Units
    foreach row {0 1 2 3 4} y $centres {
        foreach column {0 1 2 3 4} x $centres {
            renkit::pnp_unit $geometry $x $y [expr {[lindex $grid $row $column] < 0}]
        }
    }

    # Collector taps, and the ring that closes them
    renkit::pnp_collector_lines $geometry
    renkit::ring_draw ptap -$ring -$ring $ring $ring

    # Base met1 across the gaps, so every base ring and dummy joins one mesh
    set first [expr {[lindex $centres 0] - $ring_metal}]
    set last [expr {[lindex $centres end] + $ring_metal}]
    foreach low [lrange $centres 0 end-1] high [lrange $centres 1 end] {
        set from [expr {$low + $ring_metal}]
        set to [expr {$high - $ring_metal}]
        renkit::rect m1 $first $from $last $to
        renkit::rect m1 $from $first $to $last
    }

    # Emitters to their tracks and trunks
    foreach track $tracks {
        lassign $track net y xs trunk
        set span [concat $xs $trunk]
        renkit::pnp_track [tcl::mathfunc::min {*}$span] [tcl::mathfunc::max {*}$span] $y $track_reach
        foreach x $xs {
            renkit::pnp_via1 $x $y
        }
        renkit::pnp_via2 $trunk $y
    }

    # Base to its trunk, a via stack in each gap between rows
    set base_x [lindex $trunk_x 2]
    foreach low [lrange $centres 0 end-1] high [lrange $centres 1 end] {
        set y [expr {($low + $high) / 2}]
        renkit::pnp_via1 $base_x $y
        renkit::pnp_track $base_x $base_x $y $track_reach
        renkit::pnp_via2 $base_x $y
    }

    # Trunks run across the whole array, so the level above can reach them from either side
    set half_trunk [expr {$trunk_width / 2}]
    set index 1
    foreach port {E1 E2 B} x $trunk_x {
        set box [list [expr {$x - $half_trunk}] -$outer [expr {$x + $half_trunk}] $outer]
        renkit::rect m3 {*}$box
        renkit::label_port $port m3 {*}$box $index
        incr index
    }
    renkit::label_port C m1 {*}[renkit::ring_label_box [list -$ring -$ring $ring $ring]] $index

    select top cell
    set path [file join $dir $cell.mag]
    save $path
    return $path
}
