# Renkit common-centroid planner and group plans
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
            set mirror_row [expr {$rows - 1 - $row}]
            set mirror_col [expr {$cols - 1 - $col}]
            # a triple's slot may face a free one, and that pair is not free
            if {$grid($row,$col) ne "" || $grid($mirror_row,$mirror_col) ne ""} continue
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

# Plans. Every generator turns its arguments into a plan, and both the layout and the schematic
# are written from it, so they agree on every unit and dummy. Every plan holds:
#   cell, dir              cell name and the folder its .mag goes to
#   ports                  port names in the order of the cell's symbol
#   symbol                 that symbol, xschem/SYMBOL.sym
#   instances              the schematic's rows of kit devices, bottom row first. Each device is
#                          {name kit-symbol attributes {pin net ...}}; dummies are named D*.
#   summary                one line for the schematic
# A plan of matched fingers also holds:
#   device, w, l           device type, unit W and L in nm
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
    return [renkit::finger_instances $plan]
}

# The schematic rows of a finger plan, with the row-end dummies in the first and last columns
proc renkit::finger_instances {plan} {
    dict with plan {}
    set attributes "L=[renkit::um $l] W=[renkit::um $w] nf=1 mult=1 model=$device spiceprefix=X"
    set rows {}
    set dummy 0
    foreach line $grid {
        set row {}
        foreach unit [concat -1 $line -1] {
            if {$unit < 0} {
                set name MD[incr dummy]
                set nets [lrepeat 4 $rail]
            } else {
                set name M$unit
                set nets [lindex $units $unit]
            }
            lassign $nets drain gate source body
            lappend row [list $name sky130_fd_pr/$device.sym $attributes \
                [list D $drain G $gate S $source B $body]]
        }
        lappend rows $row
    }
    dict set plan instances $rows
    dict set plan summary "[llength $units] units of $device (W = [renkit::um $w] um, L = [renkit::um $l] um),\
        [renkit::dummy_count $plan] dummies on $rail"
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
