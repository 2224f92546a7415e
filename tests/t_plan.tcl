# Common-centroid planner and argument checks (plain Tcl)

source renkit/renkit.tcl

foreach counts {{5 8} {1 8} {9 5} {2 1} {3 1} {4 4} {7 3 1} {8 5} {5 8 3}} {
    test "plan: common centroid of $counts" [list apply {{counts} {
        set grid [renkit::choose_grid $counts 2850 4000]
        foreach centroid [renkit::grid_centroids $grid [llength $counts]] {
            lassign $centroid x y
            if {abs($x) > 1e-9 || abs($y) > 1e-9} {
                error "centroid ($x, $y) is off the centre in $grid"
            }
        }
        set placed [lrepeat [llength $counts] 0]
        foreach row $grid {
            foreach group $row {
                if {$group >= 0} {lset placed $group [expr {[lindex $placed $group] + 1}]}
            }
        }
        expect_equal $placed $counts "units placed"
    }} $counts]
}

# A single unit against an odd group of five or more once lost a unit, where a pair's mirror
# slot fell on the other group's triple
test "plan: a single unit against 2 to 24 units keeps every unit, centroids on the centre" {
    set problems {}
    for {set count 2} {$count <= 24} {incr count} {
        foreach counts [list [list 1 $count] [list $count 1]] {
            set grid [renkit::choose_grid $counts 2850 4000]
            set placed [lrepeat 2 0]
            foreach row $grid {
                foreach group $row {
                    if {$group >= 0} {lset placed $group [expr {[lindex $placed $group] + 1}]}
                }
            }
            lassign [renkit::grid_centroids $grid 2] first second
            if {$placed ne $counts || $first ne $second} {
                lappend problems "$counts placed $placed, centroids $first and $second"
            }
        }
    }
    if {[llength $problems]} {
        error [join $problems {; }]
    }
}

test "plan: the stage's 1 to 15 pair has 16 units, 15 on side B" {
    set plan [renkit::diffpair_plan {-name p -device pfet_01v8_lvt -w 4 -l 2 -ma 1 -sa 1 -mb 15 -sb 1}]
    expect_equal [llength [dict get $plan units]] 16 "units"
    expect_equal [llength [lsearch -all -index 1 [dict get $plan units] GB]] 15 "side B units"
}

test "plan: four groups of odd count are refused" {
    expect_error "*no common-centroid grid*" {renkit::choose_grid {1 3 5 7} 2850 4000}
}

test "plan: a side of four or more units spreads over two or more rows" {
    set grid [renkit::choose_grid {4 4} 2850 4000]
    if {[llength $grid] < 2} {error "one row: $grid"}
}

test "plan: the 1x5 against 8x1 pair has 13 units and the right strings" {
    set plan [renkit::diffpair_plan {-name p -device pfet_01v8_lvt -w 2 -l 2 -ma 1 -sa 5 -mb 8 -sb 1}]
    expect_equal [llength [dict get $plan units]] 13 "units"
    set sideb 0
    foreach unit [dict get $plan units] {
        if {[lindex $unit 1] eq "GB"} {incr sideb}
    }
    expect_equal $sideb 8 "side B units"
}
