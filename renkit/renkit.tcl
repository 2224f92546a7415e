# Renkit: rules, argument checks, the common-centroid planner and the drawing code. Everything
# above the drawing section runs in plain tclsh too, because the schematic writer sources it.

namespace eval renkit {
    variable kit sky130A

    # Rule values in nm, named as in the SKY130 periodic table
    variable rule
    array set rule {
        difftap.3  270
        difftap.10 180
        poly.2     210
        poly.8     130
        licon.1    170
        licon.5a    40
        licon.5c    60
        licon.8     50
        licon.8a    80
        licon.9    110
        licon.11    55
        licon.14   190
        li.1       170
        li.5        80
        li.6     56100
        ct.1       170
        ct.2       190
        m1.2       140
        m1.4        30
        m1.5        60
        via.1a     150
        via.4a      55
        via.5a      85
        m2.2       140
        via2.1a    200
        via2.4      40
        via2.4a     85
        m3.2       300
        m3.4        65
        psdm.5a    125
    }

    # Devices the generators draw: Magic type, well, tap, least L and W in nm
    variable devices
    array set devices {
        nfet_01v8     {magic nfet    diff ndiff contact ndc well {} tap psd tapcontact psc lmin 150 wmin 420}
        nfet_01v8_lvt {magic nfetlvt diff ndiff contact ndc well {} tap psd tapcontact psc lmin 150 wmin 420}
        pfet_01v8     {magic pfet    diff pdiff contact pdc well nwell tap nsd tapcontact nsc lmin 150 wmin 420}
        pfet_01v8_lvt {magic pfetlvt diff pdiff contact pdc well nwell tap nsd tapcontact nsc lmin 350 wmin 420}
    }
}

# ---------------------------------------------------------------------------------------------
# Argument checks

# Parse "-name value" pairs against a spec of {name kind ?default?}. Kinds: length (um, on the
# 5 nm grid, returned in nm), count (a whole number of at least one), device, kit, name, path.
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

proc renkit::um {nm} {
    return [format %g [expr {$nm / 1000.0}]]
}

# ---------------------------------------------------------------------------------------------
# Common-centroid planner
#
# Slots are addressed by doubled coordinates about the array centre, so that every slot of an
# R x C grid has integer (x, y). Each group gets point-symmetric pairs of slots. A group with an
# odd count needs the centre. A single unit always takes it. When two larger groups are odd, one
# takes a zero-sum triple of slots around the centre and the other its mirror image, so both
# centroids still land exactly on the centre. Slots left over are dummies.

proc renkit::slot_xy {row col rows cols} {
    return [list [expr {2 * $col - ($cols - 1)}] [expr {2 * $row - ($rows - 1)}]]
}

proc renkit::infeasible {message} {
    return -code error -errorcode {RENKIT PLAN} $message
}

proc renkit::plan_grid {counts rows cols} {
    set odd {}
    set index 0
    foreach count $counts {
        if {$count % 2} {lappend odd $index}
        incr index
    }
    set total [tcl::mathop::+ {*}$counts]
    if {$rows * $cols < $total} {
        renkit::infeasible "a $rows x $cols grid holds fewer than $total units"
    }
    if {[llength $odd] > 0 && ($rows % 2 == 0 || $cols % 2 == 0)} {
        renkit::infeasible "a group of odd count needs odd rows and columns"
    }

    # grid(row,col) = group index, or -1 for a dummy
    for {set row 0} {$row < $rows} {incr row} {
        for {set col 0} {$col < $cols} {incr col} {
            set grid($row,$col) {}
        }
    }
    set left $counts
    set midrow [expr {($rows - 1) / 2}]
    set midcol [expr {($cols - 1) / 2}]

    # A single unit can only sit at the centre. Other odd groups take the centre or a triple.
    set singles {}
    set larger {}
    foreach group $odd {
        if {[lindex $counts $group] == 1} {lappend singles $group} else {lappend larger $group}
    }
    if {[llength $singles] > 1} {
        renkit::infeasible "two single units cannot share the centre"
    }
    set centre_group [lindex $singles 0]
    if {$centre_group eq "" && [llength $larger] % 2} {
        set centre_group [lindex $larger 0]
        set larger [lrange $larger 1 end]
    }
    if {[llength $larger] > 2} {
        renkit::infeasible "more than two groups of odd count need the same triple"
    }
    if {[llength $larger] && ($rows < 3 || $cols < 3)} {
        renkit::infeasible "a triple needs at least 3 x 3 slots"
    }
    if {$centre_group ne ""} {
        set grid($midrow,$midcol) $centre_group
        lset left $centre_group [expr {[lindex $left $centre_group] - 1}]
    }
    foreach group $larger sign [lrange {1 -1} 0 [llength $larger]-1] {
        foreach {dc dr} {0 -1 1 0 -1 1} {
            set grid([expr {$midrow + $sign * $dr}],[expr {$midcol + $sign * $dc}]) $group
        }
        lset left $group [expr {[lindex $left $group] - 3}]
    }

    # Point-symmetric pairs of free slots, innermost first
    set pairs {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set col 0} {$col < $cols} {incr col} {
            lassign [renkit::slot_xy $row $col $rows $cols] x y
            if {$y < 0 || ($y == 0 && $x <= 0)} continue
            if {$grid($row,$col) ne ""} continue
            set mirror_row [expr {$rows - 1 - $row}]
            set mirror_col [expr {$cols - 1 - $col}]
            lappend pairs [list [expr {$x * $x + $y * $y}] [expr {atan2($y, $x)}] \
                $row $col $mirror_row $mirror_col]
        }
    }
    set pairs [lsort -real -index 1 $pairs]
    set pairs [lsort -integer -index 0 $pairs]

    # Hand out pairs so that each group is spread over the array
    set need {}
    foreach count $left {
        lappend need [expr {$count / 2}]
    }
    set given [lrepeat [llength $need] 0]
    set needed [tcl::mathop::+ 0 {*}$need]
    if {$needed > [llength $pairs]} {
        renkit::infeasible "a $rows x $cols grid has too few symmetric slots"
    }
    foreach pair $pairs {
        lassign $pair distance angle row col mirror_row mirror_col
        set best -1
        set best_score {}
        for {set group 0} {$group < [llength $need]} {incr group} {
            set total_pairs [lindex $need $group]
            if {[lindex $given $group] >= $total_pairs} continue
            set touching 0.0
            foreach {r c} [list $row $col $mirror_row $mirror_col] {
                foreach {dr dc weight} {-1 0 1.0 1 0 1.0 0 -1 1.0 0 1 1.0 -1 -1 0.5 -1 1 0.5 1 -1 0.5 1 1 0.5} {
                    set key [expr {$r + $dr}],[expr {$c + $dc}]
                    if {[info exists grid($key)] && $grid($key) eq $group} {
                        set touching [expr {$touching + $weight}]
                    }
                }
            }
            set share [expr {double([lindex $given $group]) / $total_pairs}]
            set score [list $touching $share]
            if {$best < 0 || [lindex $score 0] < [lindex $best_score 0] ||
                ([lindex $score 0] == [lindex $best_score 0] && $share < [lindex $best_score 1])} {
                set best $group
                set best_score $score
            }
        }
        if {$best < 0} break
        set grid($row,$col) $best
        set grid($mirror_row,$mirror_col) $best
        lset given $best [expr {[lindex $given $best] + 1}]
    }

    set result {}
    for {set row 0} {$row < $rows} {incr row} {
        set line {}
        for {set col 0} {$col < $cols} {incr col} {
            if {$grid($row,$col) eq ""} {set grid($row,$col) -1}
            lappend line $grid($row,$col)
        }
        lappend result $line
    }
    return $result
}

# Centroid of every group, in doubled slot coordinates, from a planned grid
proc renkit::grid_centroids {grid ngroups} {
    set rows [llength $grid]
    set cols [llength [lindex $grid 0]]
    set sums {}
    for {set group 0} {$group < $ngroups} {incr group} {
        lappend sums [list 0 0 0]
    }
    for {set row 0} {$row < $rows} {incr row} {
        for {set col 0} {$col < $cols} {incr col} {
            set group [lindex $grid $row $col]
            if {$group < 0} continue
            lassign [renkit::slot_xy $row $col $rows $cols] x y
            lassign [lindex $sums $group] sx sy n
            lset sums $group [list [expr {$sx + $x}] [expr {$sy + $y}] [expr {$n + 1}]]
        }
    }
    set result {}
    foreach sum $sums {
        lassign $sum sx sy n
        lappend result [list [expr {double($sx) / $n}] [expr {double($sy) / $n}]]
    }
    return $result
}

# Pick rows and columns for the counts: a single row while every group is under four units and
# at most one is odd, otherwise the grid of least drawn area (slot pitch px by py, plus the end dummies), with the
# squarer one winning a tie
proc renkit::choose_grid {counts px py} {
    set total [tcl::mathop::+ {*}$counts]
    set odd 0
    set largest 0
    foreach count $counts {
        if {$count % 2} {incr odd}
        if {$count > $largest} {set largest $count}
    }
    set best {}
    for {set rows 1} {$rows <= $total} {incr rows} {
        if {$largest >= 4 && $rows < 2} continue
        if {$largest < 4 && $odd < 2 && $rows > 1} break
        if {$odd && $rows % 2 == 0} continue
        if {$odd >= 2 && $rows < 3} continue
        set cols [expr {($total + $rows - 1) / $rows}]
        if {$odd && $cols % 2 == 0} {incr cols}
        if {$odd >= 2 && $cols < 3} {set cols 3}
        for {set tries 0} {$tries < 4} {incr tries} {
            if {![catch {renkit::plan_grid $counts $rows $cols} grid options]} break
            if {[dict get $options -errorcode] ne {RENKIT PLAN}} {
                return -options $options $grid
            }
            set grid {}
            incr cols [expr {$odd ? 2 : 1}]
        }
        if {$grid eq ""} continue
        set width [expr {($cols + 2) * $px}]
        set height [expr {$rows * $py}]
        set area [expr {double($width) * $height}]
        set skew [expr {abs(log(double($width) / $height))}]
        if {$best eq "" || $area < [lindex $best 0] - 1e-9 ||
            (abs($area - [lindex $best 0]) <= 1e-9 && $skew < [lindex $best 1])} {
            set best [list $area $skew $grid]
        }
    }
    if {$best eq ""} {
        error "no common-centroid grid found for counts $counts"
    }
    return [lindex $best 2]
}

# ---------------------------------------------------------------------------------------------
# Unit finger geometry (nm), shared by the planner and the drawing code

namespace eval renkit {
    # Gate edge to diffusion edge: contact space, contact, diffusion enclosure
    variable sd_extension [expr {$rule(licon.11) + $rule(licon.1) + $rule(licon.5a)}]

    # Magic draws a via as its cut grown by the lower metal's enclosure. A via's metal reaches
    # via_end further on one side, for the one-direction enclosures (via.5a, via2.4a).
    variable via1_size [expr {$rule(via.1a) + 2 * $rule(via.4a)}]
    variable via1_end [expr {$rule(via.5a) - $rule(via.4a)}]
    variable via2_size [expr {$rule(via2.1a) + 2 * $rule(via2.4)}]
    variable via2_end [expr {$rule(via2.4a) - $rule(via2.4)}]

    # met2 tracks as wide as a via2, met3 trunks as wide as a via2 cut in its met3 enclosure
    variable track_pitch [expr {$via2_size + $rule(m2.2)}]
    variable trunk_width [expr {$rule(via2.1a) + 2 * $rule(m3.4)}]
    variable trunk_pitch [expr {$trunk_width + $rule(m3.2)}]

    # met1 of a contact column ends m1.5 past its last mcon, which is licon.5c inside the diffusion
    variable column_reach [expr {$rule(m1.5) - $rule(licon.5c)}]

    # Gate contact above the diffusion: far enough for licon.14, for licon.9 to the select layer
    # around a p-diffusion, and for its met1 pad to clear the contact columns
    variable gate_rise [expr {max($rule(licon.14), $rule(licon.9) + $rule(psdm.5a),
        $column_reach + $rule(m1.2) + $rule(m1.4))}]

    # Tracks over a row keep this far inside the diffusion, so their vias land on the columns
    variable over_margin 100
    # Top of the gate's met1 pad over the diffusion, a square pad for met1 area
    variable pad_top [expr {$gate_rise - $rule(m1.4) + $rule(ct.1) + 2 * $rule(m1.5)}]
}

# Strap x centres of a unit, from its diffusion's left edge: source, drain, gate
proc renkit::strap_offsets {l} {
    variable sd_extension
    variable rule
    set offset [expr {$rule(licon.11) + $rule(licon.1) / 2}]
    return [list [expr {$sd_extension - $offset}] [expr {$sd_extension + $l + $offset}] \
        [expr {$sd_extension + ($l / 10) * 5}]]
}

proc renkit::unit_pitch_x {l} {
    variable sd_extension
    variable rule
    return [expr {2 * $sd_extension + $l + $rule(difftap.3)}]
}

# Row pitch without a channel: the unit up to its gate pad, then poly space to the next end cap
proc renkit::unit_pitch_y {w} {
    variable pad_top
    variable rule
    return [expr {$w + $pad_top + $rule(poly.2) + $rule(poly.8)}]
}

# ---------------------------------------------------------------------------------------------
# Group plans: the units of a cell with their nets and their slots. Layout and schematic are both
# written from the plan, so they agree on every unit and dummy.
#
# A plan is a dict:
#   cell, device, w, l     cell name, device type, unit W and L in nm
#   ports                  port names in symbol order
#   rail                   the net every dummy terminal is tied to
#   units                  one {d g s b} net list per active unit
#   grid                   rows of unit indices, bottom row first; -1 is a dummy

proc renkit::place_units {plan groups} {
    set counts {}
    foreach group $groups {
        lappend counts [llength $group]
    }
    set grid [renkit::choose_grid $counts [renkit::unit_pitch_x [dict get $plan l]] \
        [renkit::unit_pitch_y [dict get $plan w]]]
    set units {}
    set next [lrepeat [llength $groups] 0]
    set placed {}
    foreach line $grid {
        set row {}
        foreach group $line {
            if {$group < 0} {
                lappend row -1
                continue
            }
            set member [lindex $next $group]
            lset next $group [expr {$member + 1}]
            lappend row [llength $units]
            lappend units [lindex $groups $group $member]
        }
        lappend placed $row
    }
    dict set plan units $units
    dict set plan grid $placed
    return $plan
}

# Count of dummies in a plan: one at each row end and every empty slot
proc renkit::dummy_count {plan} {
    set count 0
    foreach row [dict get $plan grid] {
        incr count 2
        foreach unit $row {
            if {$unit < 0} {incr count}
        }
    }
    return $count
}

# ---------------------------------------------------------------------------------------------
# Drawing (Magic only). Coordinates are nm; Magic's internal grid is 5 nm.

proc renkit::rect {layer x1 y1 x2 y2} {
    foreach value [list $x1 $y1 $x2 $y2] {
        if {$value % 5} {
            error "renkit: internal error, $value nm is off the 5 nm grid ($layer)"
        }
    }
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "renkit: internal error, empty $layer box $x1 $y1 $x2 $y2"
    }
    box values [expr {$x1 / 5}] [expr {$y1 / 5}] [expr {$x2 / 5}] [expr {$y2 / 5}]
    paint $layer
}

proc renkit::label_port {name layer x1 y1 x2 y2 index} {
    box values [expr {$x1 / 5}] [expr {$y1 / 5}] [expr {$x2 / 5}] [expr {$y2 / 5}]
    label $name c $layer
    port make $index
}

# One unit finger with its lower left diffusion corner at (x, y): the gate's contact and met1
# pad above the diffusion, a contact column with li and mcon on each side
proc renkit::draw_unit {device x y w l} {
    variable devices
    variable rule
    variable sd_extension
    variable gate_rise
    variable pad_top
    set kind $devices($device)
    set sd $sd_extension
    set top [expr {$y + $w}]

    renkit::rect [dict get $kind diff] $x $y [expr {$x + 2 * $sd + $l}] $top
    renkit::rect [dict get $kind magic] [expr {$x + $sd}] $y [expr {$x + $sd + $l}] $top

    # Gate contact, with a poly head where L is under the contact's width plus its enclosure.
    # The head reaches licon.8a below the contact as well as above, because a narrow gate
    # under it gives no enclosure there.
    lassign [renkit::strap_offsets $l] source drain gate
    set gate [expr {$x + $gate}]
    set contact_bottom [expr {$top + $gate_rise}]
    set contact_top [expr {$contact_bottom + $rule(licon.1)}]
    set half_contact [expr {$rule(licon.1) / 2}]
    set half_head [expr {max($rule(licon.1) / 2 + $rule(licon.8), ($l / 10) * 5)}]
    set head_bottom [expr {$contact_bottom - $rule(licon.8a)}]
    renkit::rect poly [expr {$x + $sd}] [expr {$y - $rule(poly.8)}] [expr {$x + $sd + $l}] $head_bottom
    renkit::rect poly [expr {$gate - $half_head}] $head_bottom [expr {$gate + $half_head}] [expr {$contact_top + $rule(licon.8a)}]
    renkit::rect pc [expr {$gate - $half_contact}] $contact_bottom [expr {$gate + $half_contact}] $contact_top
    set half_li [expr {$half_contact + $rule(li.5)}]
    # li pad tall enough for li.6, rounded up to the 5 nm grid
    set li_height [expr {max($rule(licon.1), (($rule(li.6) + 10 * $half_li - 1) / (10 * $half_li)) * 5)}]
    renkit::rect li [expr {$gate - $half_li}] $contact_bottom [expr {$gate + $half_li}] [expr {$contact_bottom + $li_height}]
    renkit::rect mcon [expr {$gate - $half_contact}] $contact_bottom [expr {$gate + $half_contact}] $contact_top
    set half_pad [expr {$half_contact + $rule(m1.5)}]
    renkit::rect m1 [expr {$gate - $half_pad}] [expr {$contact_bottom - $rule(m1.4)}] [expr {$gate + $half_pad}] [expr {$top + $pad_top}]

    # Source and drain contact columns
    foreach centre [list [expr {$x + $source}] [expr {$x + $drain}]] {
        set left [expr {$centre - $half_contact}]
        set right [expr {$centre + $half_contact}]
        renkit::rect [dict get $kind contact] $left [expr {$y + $rule(licon.5c)}] $right [expr {$top - $rule(licon.5c)}]
        renkit::rect li $left [expr {$y + $rule(licon.5c) - $rule(li.5)}] $right [expr {$top - $rule(licon.5c) + $rule(li.5)}]
        renkit::rect mcon $left [expr {$y + $rule(licon.5c)}] $right [expr {$top - $rule(licon.5c)}]
    }
}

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
    renkit::draw_ring $devices($device) $inner_left $inner_bottom $inner_right $inner_top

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
            renkit::label_port $port m1 [expr {$inner_left - [renkit::ring_band] + $ring_metal}] $inner_bottom [expr {$inner_left - $ring_metal}] $inner_top $index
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

# The met1 strap from a terminal at x to its track. Source and drain columns cover the contact
# rows and reach down, gate straps start at the gate pad and reach down over the channel, or up
# for a track above the row.
proc renkit::draw_strap {kind x centre y0 w side} {
    variable rule
    variable gate_rise
    variable pad_top
    variable via1_size
    variable via1_end
    variable column_reach
    set half [expr {$via1_size / 2}]
    set reach [expr {$half + $via1_end}]
    set pad [expr {$y0 + $w + $gate_rise - $rule(m1.4)}]
    set column $column_reach
    if {$side eq "high"} {
        renkit::rect m1 [expr {$x - $half}] $pad [expr {$x + $half}] [expr {$centre + $reach}]
    } elseif {$kind eq "gate"} {
        renkit::rect m1 [expr {$x - $half}] [expr {$centre - $reach}] [expr {$x + $half}] [expr {$y0 + $w + $pad_top}]
    } else {
        renkit::rect m1 [expr {$x - $half}] [expr {min($centre - $reach, $y0 - $column)}] \
            [expr {$x + $half}] [expr {max($centre + $reach, $y0 + $w + $column)}]
    }
}

# Width of a tap ring's band: a contact with its diffusion enclosure on both sides
proc renkit::ring_band {} {
    variable rule
    return [expr {$rule(licon.1) + 2 * $rule(licon.5c)}]
}

# A closed tap ring whose inner edge is the given box: tap diffusion with a contact row, li and
# met1 on top, and for an n-tap the n-well over the whole ring and its inside
proc renkit::draw_ring {kind left bottom right top} {
    variable rule
    set tap [dict get $kind tap]
    set contact [dict get $kind tapcontact]
    set band [renkit::ring_band]
    set inset $rule(licon.5c)
    set outer_left [expr {$left - $band}]
    set outer_bottom [expr {$bottom - $band}]
    set outer_right [expr {$right + $band}]
    set outer_top [expr {$top + $band}]
    if {[dict get $kind well] ne ""} {
        set margin $rule(difftap.10)
        renkit::rect [dict get $kind well] [expr {$outer_left - $margin}] [expr {$outer_bottom - $margin}] \
            [expr {$outer_right + $margin}] [expr {$outer_top + $margin}]
    }
    set sides [list \
        [list $outer_left $outer_bottom $left $outer_top] \
        [list $right $outer_bottom $outer_right $outer_top] \
        [list $outer_left $outer_bottom $outer_right $bottom] \
        [list $outer_left $top $outer_right $outer_top]]
    set li_inset [expr {($band - $rule(li.1)) / 2 - 5}]
    set m1_inset [expr {$inset - $rule(m1.4)}]
    foreach side $sides {
        lassign $side x1 y1 x2 y2
        renkit::rect $tap $x1 $y1 $x2 $y2
        renkit::rect li [expr {$x1 + $li_inset}] [expr {$y1 + $li_inset}] [expr {$x2 - $li_inset}] [expr {$y2 - $li_inset}]
        renkit::rect m1 [expr {$x1 + $m1_inset}] [expr {$y1 + $m1_inset}] [expr {$x2 - $m1_inset}] [expr {$y2 - $m1_inset}]
    }

    # Contacts stop short of the corners, so li and met1 enclose each contact row's ends and the
    # cuts of two sides keep mcon spacing (the wider of licon.2 and ct.2) across the corner
    set end [expr {$band + $inset + $rule(ct.2)}]
    foreach box [list \
        [list [expr {$outer_left + $inset}] [expr {$outer_bottom + $end}] [expr {$left - $inset}] [expr {$outer_top - $end}]] \
        [list [expr {$right + $inset}] [expr {$outer_bottom + $end}] [expr {$outer_right - $inset}] [expr {$outer_top - $end}]] \
        [list [expr {$outer_left + $end}] [expr {$outer_bottom + $inset}] [expr {$outer_right - $end}] [expr {$bottom - $inset}]] \
        [list [expr {$outer_left + $end}] [expr {$top + $inset}] [expr {$outer_right - $end}] [expr {$outer_top - $inset}]]] {
        renkit::rect $contact {*}$box
        renkit::rect mcon {*}$box
    }
}
