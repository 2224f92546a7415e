# Geometric checker on small wired layouts from tests/cases/geometry_cases.py

# Builds a case's GDS and runs the checker on it; returns {status output}
proc geometry_run {case args} {
    set dir [scratch geometry_$case]
    set gds [file join $dir $case.gds]
    exec [python_exe] tests/cases/geometry_cases.py $case $gds
    return [geometry_check {*}$args $gds]
}

proc geometry_check {args} {
    set status [catch {exec [python_exe] checks/geometry.py {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
    }
    return [list $code $output]
}

proc expect_pass {result} {
    lassign $result code output
    expect_equal $code 0 "exit status ([lindex [split $output \n] end-1])"
}

proc expect_fail {result pattern {status 1}} {
    lassign $result code output
    expect_equal $code $status "exit status"
    if {![string match -nocase *$pattern* $output]} {
        error "output does not say \"$pattern\": $output"
    }
}

test geometry_pair_centred_passes {
    expect_pass [geometry_run pair_centred]
}

# centroids
test geometry_offset_4nm_passes {
    expect_pass [geometry_run pair_offset_4nm]
}

test geometry_offset_6nm_fails {
    expect_fail [geometry_run pair_offset_6nm] "off centroid"
}

test geometry_offset_4nm_swapped_passes {
    expect_pass [geometry_run pair_offset_4nm_swapped]
}

test geometry_offset_6nm_swapped_fails {
    expect_fail [geometry_run pair_offset_6nm_swapped] "off centroid: GB - GA dx 6.0 nm"
}

test geometry_offset_6nm_in_y_fails {
    expect_fail [geometry_run pair_offset_6nm_y] "dy -6.0 nm"
}

test geometry_offset_worst_of_x_and_y_either_way {
    expect_fail [geometry_run pair_offset_4nm_x_6nm_y] "off centroid"
    expect_fail [geometry_run pair_offset_6nm_x_4nm_y] "off centroid"
}

# With three sides the worst pair of sides is judged, wherever it comes in their order
test geometry_three_sides_within_4nm_pass {
    expect_pass [geometry_run three_sides_4nm]
}

test geometry_three_sides_worst_pair_first_fails {
    expect_fail [geometry_run three_sides_first_worst] "off centroid: GB - GA dx -6.0 nm"
}

test geometry_three_sides_worst_pair_last_fails {
    expect_fail [geometry_run three_sides_last_worst] "off centroid: GC - GA dx 6.0 nm"
}

# By hand: the GA units' gates are drawn centred at x = 4000 and 10008 nm, the GB units' at
# 6000 and 8000 nm, all of one size, so GB - GA is 7000 - 7004 = -4 nm.
test geometry_centroid_against_hand_value {
    lassign [geometry_run pair_offset_4nm] code output
    if {![regexp {GB - GA dx (-?[0-9.]+) nm dy (-?[0-9.]+) nm} $output -> dx dy]} {
        error "no centroid figure in: $output"
    }
    expect_near $dx -4.0 0.05 "dx"
    expect_near $dy 0.0 0.05 "dy"
}

# guard rings
test geometry_ring_with_5nm_gap_fails {
    expect_fail [geometry_run ring_gap_5nm] "ring open: gap on the left side"
}

# dummies
test geometry_missing_right_dummy_fails {
    expect_fail [geometry_run no_right_dummy] "ends at the right"
}

test geometry_missing_left_dummy_fails {
    expect_fail [geometry_run no_left_dummy] "ends at the left"
}

test geometry_native_dummy_with_only_its_gate_on_the_rail_fails {
    expect_fail [geometry_run native_gate_only_dummies] "nfet_03v3_nvt at (2.000, 0.000) um has only its gate on B"
}

test geometry_native_dummies_tied_whole_pass {
    expect_pass [geometry_run native_full_dummies]
}

test geometry_dummy_with_terminals_apart_fails {
    expect_fail [geometry_run dummy_terminals_apart] "port B is on 7 nets that are not connected"
    expect_fail [geometry_run dummy_terminals_apart] "which is not a dummy"
}

# PNP arrays
test geometry_pnp_array_passes {
    lassign [geometry_run pnp_ring_complete] code output
    expect_equal $code 0 "exit status"
    if {![string match "*16 dummies around a 3 x 3 core*" $output]} {
        error "no dummy ring figure in: $output"
    }
}

test geometry_pnp_unit_moved_fails {
    expect_fail [geometry_run pnp_unit_moved] "off centroid: E2 - E1 dx 750.0 nm"
    expect_fail [geometry_run pnp_unit_moved] "dummy ring broken"
}

# groups
test geometry_one_side_empty_fails {
    expect_fail [geometry_run one_side_empty] "one side empty"
}

test geometry_no_group_fails {
    expect_fail [geometry_run single_unit] "no matched group found"
}

test geometry_no_group_listed_passes {
    expect_pass [geometry_run single_unit --no-group single_unit]
}

test geometry_group_listed_as_none_fails {
    expect_fail [geometry_run pair_centred --no-group pair_centred] "listed as holding no matched group"
}

# bad input
test geometry_unlabelled_cell_fails {
    expect_fail [geometry_run unlabelled] "no labelled ports" 2
}

test geometry_missing_gds_fails {
    set dir [scratch geometry_missing]
    expect_fail [geometry_check [file join $dir absent.gds]] "no such GDS file" 2
}

test geometry_garbled_gds_fails {
    set dir [scratch geometry_garbled]
    set path [file join $dir garbled.gds]
    set handle [open $path w]
    puts $handle "not a stream file"
    close $handle
    expect_fail [geometry_check $path] "not a readable GDS file" 2
}

test geometry_without_arguments_fails {
    expect_fail [geometry_check] "usage" 2
}

# the cell list of a sign-off configuration
proc library_cells {path} {
    return [exec tclsh tools/library_cells.tcl $path 2>@1]
}

proc config_case {name text} {
    set path [file join [scratch library_$name] config.toml]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

test library_cells_reads_the_primitive_configuration {
    set cells [split [library_cells signoff/renkit.toml] \n]
    expect_equal [lindex $cells 0] rk_pair_n40 "first cell"
    if {"rk_pnp_1x8" ni $cells || "rk_ring_dnw" ni $cells} {
        error "cells missing from: $cells"
    }
}

test library_cells_missing_file_fails {
    expect_error "*no file*" {library_cells build/tests/absent.toml}
}

test library_cells_without_library_table_fails {
    set path [config_case no_table "\[\[cell\]\]\nname = \"rk_a\"\n"]
    expect_error "*no \\\[library\\\] table*" {library_cells $path}
}

test library_cells_unclosed_list_fails {
    set path [config_case unclosed "\[library\]\ncells = \[\"rk_a\",\n\"rk_b\"\n\[\[cell\]\]\n"]
    expect_error "*no closed cells*" {library_cells $path}
}

test library_cells_garbled_entry_fails {
    set path [config_case garbled "\[library\]\ncells = \[\"rk_a\", rk_b\]\n"]
    expect_error "*cannot read cell entry rk_b*" {library_cells $path}
}

# centroid of a shape that is not a rectangle, by hand: an L of 1000 x 200 nm under 200 x 400 nm
# has area 280000 nm2 and centroid (385.714, 185.714) nm; a 1000 nm square with a 300 nm hole at
# (100, 100) has area 910000 nm2 and its x at (1e6 x 500 - 9e4 x 250) / 910000 = 524.725 nm
proc area_centroid {boxes holes} {
    set script {
import sys
sys.path.insert(0, "checks")
import klayout.db as db
import extract
region = db.Region()
for box in eval(sys.argv[1]):
    region.insert(db.Box(*box))
for box in eval(sys.argv[2]):
    region -= db.Region(db.Box(*box))
area, cx, cy = extract.area_centroid(region.merged())
print(f"{area:.0f} {cx:.3f} {cy:.3f}")
}
    return [exec [python_exe] -c $script $boxes $holes]
}

test geometry_centroid_of_an_l_shape_against_hand_value {
    lassign [area_centroid {[(0, 0, 1000, 200), (0, 200, 200, 600)]} {[]}] area cx cy
    expect_equal $area 280000 "area"
    expect_near $cx 385.714 0.001 "x"
    expect_near $cy 185.714 0.001 "y"
}

test geometry_centroid_of_a_shape_with_a_hole_against_hand_value {
    lassign [area_centroid {[(0, 0, 1000, 1000)]} {[(100, 100, 400, 400)]}] area cx cy
    expect_equal $area 910000 "area"
    expect_near $cx 524.725 0.001 "x"
    expect_near $cy 524.725 0.001 "y"
}
