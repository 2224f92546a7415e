# Renkit rows of unit fingers: met2 tracks over the rows, met3 trunks over the array, the tap ring

# Pack the nets of one routing channel onto met2 tracks, left edge first. Each entry of spans is
# {net xmin xmax}; nets whose spans do not overlap can share a track. Returns {net track ...}.
proc renkit::pack_tracks {spans} {
    variable rule
    variable via2_size
    variable via2_end
    # Two track ends, each reaching past its last via2, and met2 space between them
    set gap [expr {2 * ($via2_size / 2 + $via2_end) + $rule(m2.2)}]
    set spans [lsort -integer -index 1 $spans]
    set ends {}
    set result {}
    foreach span $spans {
        lassign $span net xmin xmax
        set placed -1
        for {set track 0} {$track < [llength $ends]} {incr track} {
            if {[lindex $ends $track] + $gap <= $xmin} {
                set placed $track
                break
            }
        }
        if {$placed < 0} {
            set placed [llength $ends]
            lappend ends $xmax
        } else {
            lset ends $placed $xmax
        }
        lappend result $net $placed
    }
    return $result
}

# Draw a planned group: rows of unit fingers with a dummy at each row end, met2 tracks over each
# row (and below it when a row needs more), met3 trunks over the middle of the array for ports and
# for nets that span rows, and a closed tap ring on the body net. Writes DIR/CELL.mag.
#
# Source and drain straps are met1 columns over the contact rows. Where L leaves room between
# them (at least 560 nm), the gate strap runs down over the channel too, so every net of a row can
# use the tracks over it. With a shorter L the gates use tracks in a channel above the row.
proc renkit::draw_plan {plan} {
    variable devices
    variable rule
    variable track_pitch
    variable trunk_pitch
    variable trunk_width
    variable via1_size
    variable via1_end
    variable via2_size
    variable via2_end
    variable pad_top
    variable column_reach
    variable over_margin
    dict with plan {}
    set pitch [renkit::unit_pitch_x $l]
    set half_via1 [expr {$via1_size / 2}]
    set half_via2 [expr {$via2_size / 2}]
    set half_trunk [expr {$trunk_width / 2}]
    # met1 from a via's centre to the end of its strap, met2 from a via2's centre to a track's end
    set strap_reach [expr {$half_via1 + $via1_end}]
    set track_reach [expr {$half_via2 + $via2_end}]
    set rows [llength $grid]
    set columns [expr {[llength [lindex $grid 0]] + 2}]
    set gate_over [expr {$l >= 560}]
    set over_count [expr {max(1, ($w - 2 * $over_margin) / $track_pitch + 1)}]

    # Terminals per row: {net x side kind}. Side "low" uses tracks over and below the row, "high"
    # tracks above it. Kind is "diffusion" for a contact column or "gate".
    set terminals {}
    foreach line $grid {
        set row {}
        set column 0
        foreach unit [concat -1 $line -1] {
            if {$unit < 0} {
                set nets [list $rail $rail $rail]
            } else {
                lassign [lindex $units $unit] drain gate source body
                set nets [list $source $drain $gate]
            }
            set x [expr {$column * $pitch}]
            lassign $nets source drain gate
            lassign [renkit::strap_offsets $l] xsource xdrain xgate
            lappend row [list $source [expr {$x + $xsource}] low diffusion]
            lappend row [list $drain [expr {$x + $xdrain}] low diffusion]
            lappend row [list $gate [expr {$x + $xgate}] [expr {$gate_over ? "low" : "high"}] gate]
            incr column
        }
        lappend terminals $row
    }

    # Trunks: every port but the rail, and every net found in more than one row
    set trunks {}
    foreach port $ports {
        if {$port ne $rail} {lappend trunks $port}
    }
    foreach row $terminals {
        foreach terminal $row {
            set net [lindex $terminal 0]
            if {$net eq $rail || $net in $trunks} continue
            set found 0
            foreach other $terminals {
                if {[lsearch -exact -index 0 $other $net] >= 0} {incr found}
            }
            if {$found > 1} {lappend trunks $net}
        }
    }

    # Horizontal plan: the trunks are spread about the middle of the array, over the units
    set inner_left [expr {-$rule(difftap.3)}]
    set middle [expr {($columns * $pitch - $rule(difftap.3)) / 10 * 5}]
    set trunk_x {}
    for {set index 0} {$index < [llength $trunks]} {incr index} {
        lappend trunk_x [expr {$middle + ($index * 2 - [llength $trunks] + 1) * $trunk_pitch / 2}]
    }

    # Track spans per row and side, packed left edge first
    set packed_rows {}
    foreach row $terminals {
        set sides {}
        foreach side {low high} {
            set spans {}
            foreach terminal $row {
                lassign $terminal net x where
                if {$where ne $side} continue
                set index [lsearch -exact -index 0 $spans $net]
                if {$index < 0} {
                    lappend spans [list $net $x $x [list $x]]
                } else {
                    lassign [lindex $spans $index] net xmin xmax xs
                    lset spans $index [list $net [expr {min($xmin, $x)}] [expr {max($xmax, $x)}] [concat $xs $x]]
                }
            }
            for {set index 0} {$index < [llength $spans]} {incr index} {
                set net [lindex $spans $index 0]
                if {$net eq $rail} {
                    lset spans $index 1 $inner_left
                } elseif {$net in $trunks} {
                    set x [lindex $trunk_x [lsearch -exact $trunks $net]]
                    lassign [lindex $spans $index] net xmin xmax xs
                    lset spans $index [list $net [expr {min($xmin, $x)}] [expr {max($xmax, $x)}] $xs]
                }
            }
            set packed [renkit::pack_tracks $spans]
            set count 0
            foreach {net track} $packed {
                set count [expr {max($count, $track + 1)}]
            }
            lappend sides [list $spans $packed $count]
        }
        lappend packed_rows $sides
    }

    # Vertical plan. Low tracks beyond those that fit over the row go in a channel below it.
    # cursor is the top of the previous row's met1, whose poly ends 10 nm lower.
    set cursor 0
    set row_y {}
    set low_y {}
    set high_y {}
    foreach sides $packed_rows {
        lassign [lindex $sides 0] spans packed count
        set below [expr {max(0, $count - $over_count)}]
        set centres {}
        for {set track 0} {$track < $below} {incr track} {
            lappend centres [expr {$cursor + $rule(m1.2) + $strap_reach + $track * $track_pitch}]
        }
        set y0 [expr {$cursor - 10 + $rule(poly.2) + $rule(poly.8)}]
        if {$below} {
            set y0 [expr {max($y0, [lindex $centres end] + $track_pitch - $over_margin)}]
        }
        set over {}
        for {set track 0} {$track < min($count, $over_count)} {incr track} {
            lappend over [expr {$y0 + $over_margin + $track * $track_pitch}]
        }
        lappend low_y [concat $over $centres]
        lappend row_y $y0
        set cursor [expr {$y0 + $w + $pad_top}]

        lassign [lindex $sides 1] spans packed count
        set centres {}
        for {set track 0} {$track < $count} {incr track} {
            lappend centres [expr {$cursor + $track_pitch - $half_via2 + $track * $track_pitch}]
        }
        lappend high_y $centres
        if {$count} {
            set cursor [expr {[lindex $centres end] + $strap_reach}]
        }
    }

    # Rows move up, with their tracks, to the widest row pitch found. A pitch that varies would
    # move the centroid of every group that is spread over the rows unevenly.
    set row_pitch 0
    foreach low [lrange $row_y 0 end-1] high [lrange $row_y 1 end] {
        set row_pitch [expr {max($row_pitch, $high - $low)}]
    }
    set first [lindex $row_y 0]
    for {set row 0} {$row < [llength $row_y]} {incr row} {
        set shift [expr {$first + $row * $row_pitch - [lindex $row_y $row]}]
        lset row_y $row [expr {[lindex $row_y $row] + $shift}]
        lset low_y $row [lmap y [lindex $low_y $row] {expr {$y + $shift}}]
        lset high_y $row [lmap y [lindex $high_y $row] {expr {$y + $shift}}]
    }
    set cursor [expr {$cursor + $shift}]
    set top $cursor

    # Start the cell only now, so a bad plan leaves nothing behind
    load $cell -silent
    select top cell
    erase
    box values 0 0 0 0

    # Units
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            renkit::draw_unit $device [expr {$column * $pitch}] [lindex $row_y $row] $w $l
        }
    }

    # Straps, tracks and vias
    set all_centres {}
    set rail_centres {}
    for {set row 0} {$row < $rows} {incr row} {
        set y0 [lindex $row_y $row]
        foreach side {low high} centres [list [lindex $low_y $row] [lindex $high_y $row]] sideplan [lindex $packed_rows $row] {
            lassign $sideplan spans packed count
            foreach span $spans {
                lassign $span net xmin xmax xs
                set centre [lindex $centres [dict get $packed $net]]
                lappend all_centres $centre
                if {$net eq $rail} {lappend rail_centres $centre}
                renkit::rect m2 [expr {$xmin - $track_reach}] [expr {$centre - $half_via2}] [expr {$xmax + $track_reach}] [expr {$centre + $half_via2}]
                foreach terminal [lindex $terminals $row] {
                    lassign $terminal terminal_net x where kind
                    if {$terminal_net ne $net || $where ne $side} continue
                    renkit::draw_strap $kind $x $centre $y0 $w $side
                    renkit::rect via1 [expr {$x - $half_via1}] [expr {$centre - $half_via1}] [expr {$x + $half_via1}] [expr {$centre + $half_via1}]
                }
                if {$net in $trunks} {
                    set x [lindex $trunk_x [lsearch -exact $trunks $net]]
                    renkit::rect via2 [expr {$x - $half_via2}] [expr {$centre - $half_via2}] [expr {$x + $half_via2}] [expr {$centre + $half_via2}]
                }
            }
        }
    }

    # Lowest met1: the first row's contact columns or the via pads of tracks below it
    set lowest [expr {[lindex $row_y 0] - $column_reach}]
    foreach centre $all_centres {
        set lowest [expr {min($lowest, $centre - $strap_reach)}]
    }

    # Trunks run the full height of the tracks
    set bottom [expr {[tcl::mathfunc::min {*}$all_centres] - $half_trunk}]
    set trunk_top [expr {max([tcl::mathfunc::max {*}$all_centres] + $half_trunk, $bottom + 1000)}]
    foreach net $trunks x $trunk_x {
        renkit::rect m3 [expr {$x - $half_trunk}] $bottom [expr {$x + $half_trunk}] $trunk_top
    }

    # Tap ring on the rail. Its met1 sits licon.5c - m1.4 inside the band. At the top, 150 nm
    # clears both m1.2 from the last gate pad and licon.14 from its contact to the tap.
    set ring_metal [expr {$rule(licon.5c) - $rule(m1.4)}]
    set inner_right [expr {$columns * $pitch}]
    set inner_bottom [expr {min([lindex $row_y 0] - $rule(difftap.3), $lowest - $rule(m1.2) + $ring_metal)}]
    set inner_top [expr {max($top + 150, $trunk_top)}]
    renkit::ring_draw [dict get $devices($device) ring] $inner_left $inner_bottom $inner_right $inner_top

    # Rail tracks land on the ring's left band, on a met1 pad wider than the band
    foreach centre $rail_centres {
        set x [expr {$inner_left - [renkit::ring_band] / 2}]
        renkit::rect m1 [expr {$x - $strap_reach}] [expr {$centre - $strap_reach}] [expr {$x + $strap_reach}] [expr {$centre + $strap_reach}]
        renkit::rect via1 [expr {$x - $half_via1}] [expr {$centre - $half_via1}] [expr {$x + $half_via1}] [expr {$centre + $half_via1}]
        renkit::rect m2 [expr {$x - $track_reach}] [expr {$centre - $half_via2}] [expr {$inner_left + $track_reach}] [expr {$centre + $half_via2}]
    }

    # Ports in symbol order
    set index 1
    foreach port $ports {
        if {$port eq $rail} {
            renkit::label_port $port m1 {*}[renkit::ring_label_box [list $inner_left $inner_bottom $inner_right $inner_top]] $index
        } else {
            set x [lindex $trunk_x [lsearch -exact $trunks $port]]
            renkit::label_port $port m3 [expr {$x - $half_trunk}] $bottom [expr {$x + $half_trunk}] $trunk_top $index
        }
        incr index
    }

    select top cell
    set path [file join $dir $cell.mag]
    save $path
    return $path
}
