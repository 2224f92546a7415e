# Guard rings: refusals in Magic, and the ring of every kind closed around its device

source renkit/renkit.tcl
source tests/generator_calls.tcl

set ring {guard_ring -name r -kind dnw -device nfet_01v8_lvt -w 2 -l 1}

test "guard_ring: missing -kind" {expect_refusal ring-missing [without_option $ring -kind] "*missing argument -kind*"}
test "guard_ring: unknown ring kind" {expect_refusal ring-kind [with_option $ring -kind nwell] "*unknown ring kind \"nwell\"*"}
test "guard_ring: -w not a number" {expect_refusal ring-nan [with_option $ring -w two] "*-w must be a number*"}
test "guard_ring: -l off the 5 nm grid" {expect_refusal ring-grid [with_option $ring -l 1.001] "*off the 5 nm grid*"}
test "guard_ring: kit nokit" {expect_refusal ring-kit [with_option $ring -kit nokit] "*unknown kit \"nokit\"*"}
test "guard_ring: a thick-oxide native is refused" {
    expect_refusal ring-native [with_option [with_option $ring -device nfet_03v3_nvt] -l 0.5] "*thin-oxide devices only*"
}
test "guard_ring: a pfet in a ptap ring" {
    expect_refusal ring-pfet [with_option [with_option $ring -kind ptap] -device pfet_01v8_lvt] "*pfet_01v8_lvt does not go in a ptap ring*"
}
test "guard_ring: a pfet in a dnw ring" {
    expect_refusal ring-pfet-dnw [with_option $ring -device pfet_01v8] "*pfet_01v8 does not go in a dnw ring*"
}
test "guard_ring: an nfet in an ntap ring" {
    expect_refusal ring-nfet [with_option $ring -kind ntap] "*nfet_01v8_lvt does not go in a ntap ring*"
}

# A ring's tap, li and met1 bands are closed: every side's box meets both its neighbours. The
# boxes are read back from the .mag that Magic wrote.
proc ring_boxes {path layers} {
    set handle [open $path]
    set boxes {}
    set current {}
    foreach line [split [read $handle] \n] {
        if {[regexp {^<< (\S+) >>} $line -> current]} continue
        if {$current in $layers && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            lappend boxes [list $x1 $y1 $x2 $y2]
        }
    }
    close $handle
    return $boxes
}

# Sorted x and y edges of the boxes
proc box_edges {boxes} {
    set xs {}
    set ys {}
    foreach box $boxes {
        lassign $box x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    return [list [lsort -integer -unique $xs] [lsort -integer -unique $ys]]
}

# Area covered by the union of the boxes, on a grid of the boxes' own edges
proc union_area {boxes} {
    lassign [box_edges $boxes] xs ys
    set area 0
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        for {set j 0} {$j < [llength $ys] - 1} {incr j} {
            set cx [expr {([lindex $xs $i] + [lindex $xs $i+1]) / 2.0}]
            set cy [expr {([lindex $ys $j] + [lindex $ys $j+1]) / 2.0}]
            foreach box $boxes {
                lassign $box x1 y1 x2 y2
                if {$cx > $x1 && $cx < $x2 && $cy > $y1 && $cy < $y2} {
                    incr area [expr {([lindex $xs $i+1] - [lindex $xs $i]) * ([lindex $ys $j+1] - [lindex $ys $j])}]
                    break
                }
            }
        }
    }
    return $area
}

# A closed band of width b inside an outline W by H has area W H - (W - 2b)(H - 2b)
proc expect_closed_band {boxes band what} {
    if {![llength $boxes]} {error "$what: no boxes"}
    lassign [box_edges $boxes] xs ys
    set outer_w [expr {[lindex $xs end] - [lindex $xs 0]}]
    set outer_h [expr {[lindex $ys end] - [lindex $ys 0]}]
    set want [expr {$outer_w * $outer_h - ($outer_w - 2 * $band) * ($outer_h - 2 * $band)}]
    expect_equal [union_area $boxes] $want "$what area"
}

# Magic's .mag keeps tap contacts as their own types and counts in 5 nm units
set tap_layers {ptap {psubdiff psubdiffcont} ntap {nsubdiff nsubdiffcont}}
foreach {kind device tap} {ptap nfet_01v8_lvt ptap ntap pfet_01v8_lvt ntap dnw nfet_01v8_lvt ptap} {
    test "guard_ring: the $kind ring's $tap band is closed" [list apply {{kind device tap} {
        lassign [run_generator ring-$kind "guard_ring -name r -kind $kind -device $device -w 2 -l 1"] status message written
        expect_equal $status ok "outcome ($message)"
        set boxes [ring_boxes $written [dict get $::tap_layers $tap]]
        expect_closed_band $boxes [expr {[renkit::ring_band] / 5}] "$kind $tap"
    }} $kind $device $tap]
}

test "guard_ring: the dnw ring's n-tap band is closed around its p-tap band" {
    lassign [run_generator ring-dnw-outer {guard_ring -name r -kind dnw -device nfet_01v8_lvt -w 2 -l 1}] status message written
    expect_equal $status ok "outcome ($message)"
    expect_closed_band [ring_boxes $written {nsubdiff nsubdiffcont}] [expr {[renkit::ring_band] / 5}] "dnw n-tap"
}

test "guard_ring: a band with one side missing is not closed" {
    set sides {{0 0 10 100} {90 0 100 100} {0 0 100 10}}
    expect_error "*area*" [list expect_closed_band $sides 10 "three sides"]
}

test "guard_ring: a band with a one-grid gap is not closed" {
    set sides {{0 0 10 100} {90 0 100 100} {0 0 100 10} {0 90 49 100} {50 90 100 100}}
    expect_error "*area*" [list expect_closed_band $sides 10 "gap"]
}

test "guard_ring: a closed band passes" {
    expect_closed_band {{0 0 10 100} {90 0 100 100} {0 0 100 10} {0 90 100 100}} 10 "closed"
}
