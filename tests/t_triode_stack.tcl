# Triode stack: refusals in Magic, the committed netlist against the plan, and the bench log

source tests/generator_calls.tcl
source tools/figures.tcl
source tests/bench_logs.tcl
source renkit/renkit.tcl
source renkit/cells.tcl

set triode {triode_stack -name t -wn 0.6 -ln 0.55 -sn 2 -wp 1.2 -lp 0.35 -sp 1}

# refusals
test "triode_stack: missing -wn" {expect_refusal triode-missing [without_option $triode -wn] "*missing argument -wn*"}
test "triode_stack: -lp not a number" {expect_refusal triode-nan [with_option $triode -lp 0.35u] "*-lp must be a number*"}
test "triode_stack: -wp off the 5 nm grid" {expect_refusal triode-grid [with_option $triode -wp 1.202] "*-wp = 1.202 um is off the 5 nm grid*"}
test "triode_stack: native count of zero" {expect_refusal triode-zero-n [with_option $triode -sn 0] "*-sn must be at least 1*"}
test "triode_stack: pfet count of zero" {expect_refusal triode-zero-p [with_option $triode -sp 0] "*-sp must be at least 1*"}
test "triode_stack: native L just under 0.5 um" {
    expect_refusal triode-ln-short [with_option $triode -ln 0.495] "*-ln = 0.495 um is outside 0.5 to 0.908 um*combined models*"
}
test "triode_stack: native L just over 0.908 um" {
    expect_refusal triode-ln-long [with_option $triode -ln 0.91] "*-ln = 0.91 um is outside 0.5 to 0.908 um*units in series*"
}
test "triode_stack: native W just under 0.42 um" {expect_refusal triode-wn [with_option $triode -wn 0.415] "*under the least W of nfet_03v3_nvt*"}
test "triode_stack: pfet W just under 0.42 um" {expect_refusal triode-wp [with_option $triode -wp 0.415] "*under the least W of pfet_01v8_lvt*"}
test "triode_stack: pfet L just under 0.35 um" {expect_refusal triode-lp [with_option $triode -lp 0.345] "*under the least L of pfet_01v8_lvt*"}
test "triode_stack: kit nokit" {expect_refusal triode-kit [with_option $triode -kit nokit] "*unknown kit \"nokit\"*"}

test "triode_stack: native L of 0.5 and 0.905 um is drawn" {
    foreach l {0.5 0.905} {
        lassign [run_generator triode-ln-$l [with_option $triode -ln $l]] status message written
        expect_equal $status ok "outcome at L = $l ($message)"
        expect_equal [file tail $written] t.mag "cell written at L = $l"
    }
}

# The committed netlist holds the plan's devices, each on its planned nets
proc triode_netlist_devices {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set devices {}
    foreach line [split $text \n] {
        if {[regexp {^X(\S+) (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__(\S+) L=(\S+) W=(\S+) nf=1 m=1$} \
                $line -> name drain gate source body model l w]} {
            dict set devices $name [list $model $w $l [list $drain $gate $source $body]]
        }
    }
    return $devices
}

test "triode_stack: cells/rk_triode_200k.spice has the planned devices on the planned nets" {
    set spec [dict get $renkit_cells rk_triode_200k]
    set plan [renkit::triode_stack_plan [concat [lrange $spec 1 end] {-name rk_triode_200k}]]
    set found [triode_netlist_devices cells/rk_triode_200k.spice]
    set planned {}
    foreach row [dict get $plan instances] {
        foreach instance $row {
            lassign $instance name symbol attributes pins
            regexp {model=(\S+)} $attributes -> model
            regexp {W=(\S+)} $attributes -> w
            regexp {L=(\S+)} $attributes -> l
            dict set planned $name [list $model $w $l [dict values $pins]]
        }
    }
    expect_equal [lsort [dict keys $found]] [lsort [dict keys $planned]] "device names"
    dict for {name device} $planned {
        expect_equal [dict get $found $name] $device "$name"
    }
    set natives 0
    set pfets 0
    dict for {name device} $found {
        lassign $device model w l nets
        switch -- $model {
            nfet_03v3_nvt {incr natives; expect_equal [lindex $nets 3] B "body of $name"}
            pfet_01v8_lvt {incr pfets; expect_equal [lindex $nets 3] M "body of $name"}
            default {error "$name is a $model"}
        }
    }
    expect_equal [list $natives $pfets] {3 2} "natives and pfets"
}

# bench logs
set triode_figures {r_kohm r_ratio_min r_ratio_max vov_min vds_vov_max}

test "figures: a triode bench log gives its figures" {
    set figures [figures::read tests/cases/figures_triode_good.txt $triode_figures]
    expect_equal [dict get $figures r_kohm] 5.153219e+01 r_kohm
    expect_equal [dict get $figures r_ratio_min] 8.404798e-01 r_ratio_min
    expect_equal [dict get $figures r_ratio_max] 9.203611e-01 r_ratio_max
    expect_equal [dict get $figures vov_min] 1.769516e-01 vov_min
    expect_equal [dict get $figures vds_vov_max] 2.217704e-01 vds_vov_max
}

bench_log_tests triode triode $triode_figures r_ratio_min "*r_ratio_min is not a number*"

# The benches' hand values hold model coefficients of one bin each, so their sizes must be the
# cell's and fall in the bins that their comments name
proc triode_bin {card} {
    set handle [open $::env(PDK_ROOT)/sky130A/libs.tech/combined/continuous/models_fet.spice]
    set text [read $handle]
    close $handle
    if {![regexp "\\.model [string map {. \\.} $card] \[np\]mos\\s+\\+\[^\\n\]*lmin = (\\S+) lmax = (\\S+) wmin = (\\S+)\\s+\\+ wmax = (\\S+)" \
            $text -> lmin lmax wmin wmax]} {
        error "no bin limits for $card"
    }
    return [list $lmin $lmax $wmin $wmax]
}

proc triode_deck_param {text name} {
    if {![regexp "\\m$name=(\[0-9.\]+)" $text -> value]} {error "no .param $name"}
    return $value
}

foreach cell {rk_triode_50k rk_triode_200k} {
    test "triode_stack: the bench of $cell has the cell's sizes in its named bins" [list apply {{cell} {
        set bench [string range $cell 3 end]
        set handle [open benches/renkit/$bench.spice]
        set text [read $handle]
        close $handle
        source renkit/cells.tcl
        set spec [lrange [dict get $renkit_cells $cell] 1 end]
        foreach {deck option} {wnat -wn lnat -ln snat -sn wpfet -wp lpfet -lp spfet -sp} {
            expect_equal [expr {double([triode_deck_param $text $deck])}] [expr {double([dict get $spec $option])}] "$deck"
        }
        foreach {pattern w l} {ntvnative_model wnat lnat plowvt_model wpfet lpfet} {
            if {![regexp "($pattern\\.\[0-9\]+)" $text -> card]} {error "the deck names no $pattern bin"}
            lassign [triode_bin $card] lmin lmax wmin wmax
            set width [expr {[triode_deck_param $text $w] * 1e-6}]
            set length [expr {[triode_deck_param $text $l] * 1e-6}]
            if {$length < $lmin - 1e-12 || $length >= $lmax - 1e-12 || $width < $wmin - 1e-12 || $width >= $wmax - 1e-12} {
                error "$card is for L $lmin to $lmax and W $wmin to $wmax, the deck has L $length and W $width"
            }
        }
    }} $cell]
}

# HVI. Magic grows HVI 185 nm past the native's diffusion and widens an HVI narrower than 840 nm,
# so the p-tap ring must keep the kit's diff/tap.23 (180 nm) from the HVI as written, not from
# the diffusion grown by 185 nm.
test "triode_stack: HVI's reach past a native diffusion" {
    expect_equal [renkit::hvi_reach 470] 185 "extent 470 nm, HVI just 840 nm"
    expect_equal [renkit::hvi_reach 465] 190 "extent 465 nm, HVI 5 nm short"
    expect_equal [renkit::hvi_reach 445] 200 "extent 445 nm, HVI 25 nm short"
    expect_equal [renkit::hvi_reach 420] 210 "extent 420 nm"
    expect_equal [renkit::hvi_reach 2600] 185 "extent 2600 nm"
}

# Least space in nm from HVI to diffusion or tap outside it, from tests/hvi_space.py
proc hvi_space {gds} {
    if {[catch {exec [python_exe] tests/hvi_space.py $gds 2>@1} output]} {
        error "hvi_space gave no figure: $output"
    }
    if {![regexp {^least ([0-9.]+)$} $output -> least]} {
        error "hvi_space printed \"$output\""
    }
    return $least
}

proc expect_hvi_clear {gds} {
    set least [hvi_space $gds]
    if {$least < 180} {
        error "HVI is $least nm from diffusion or tap outside it, under the 180 nm of diff/tap.23"
    }
    return $least
}

proc hvi_case {case} {
    set gds [file join [scratch hvi_space_$case] $case.gds]
    exec [python_exe] tests/cases/hvi_space_cases.py $case $gds
    return $gds
}

test "hvi_space: a tap 175 nm from HVI is refused, one 180 nm away passes" {
    expect_error "*175 nm*under the 180 nm*" {expect_hvi_clear [hvi_case tap_175]}
    expect_equal [expect_hvi_clear [hvi_case tap_180]] 180 "tap 180 nm away"
}

test "hvi_space: the nearer of a tap and a diffusion is read in either drawing order" {
    expect_equal [hvi_space [hvi_case tap_175_diff_200]] 175 "tap drawn first"
    expect_equal [hvi_space [hvi_case diff_200_tap_175]] 175 "diffusion drawn first"
}

test "hvi_space: no figure from a layout it cannot measure, a garbled file or no file" {
    expect_error "*has no HVI*" {hvi_space [hvi_case no_hvi]}
    expect_error "*no diffusion or tap outside HVI*" {hvi_space [hvi_case no_outside]}
    expect_error "*2 top cells*" {hvi_space [hvi_case two_tops]}
    expect_error "*has no HVI*" {hvi_space [hvi_case empty_top]}
    set garbled [file join [scratch hvi_space_garbled] garbled.gds]
    set handle [open $garbled w]
    puts $handle "not a GDS"
    close $handle
    expect_error "*no figure*" {hvi_space $garbled}
    expect_error "*no figure*" {hvi_space [file join [scratch hvi_space_missing] missing.gds]}
}

# Each layout is written to GDS by the build's tools/write_gds.tcl, where Magic makes HVI, and
# measured there
proc triode_hvi {name call} {
    lassign [run_generator $name $call] status message written
    expect_equal $status ok "outcome ($message)"
    set dir [file dirname [lindex $written 0]]
    set cell [file rootname [file tail [lindex $written 0]]]
    set ::env(RENKIT_MAG_DIR) $dir
    set ::env(RENKIT_GDS_DIR) $dir
    try {
        exec {*}[magic_command] tools/write_gds.tcl $cell </dev/null 2>@1
    } finally {
        unset ::env(RENKIT_MAG_DIR) ::env(RENKIT_GDS_DIR)
    }
    return [expect_hvi_clear [file join $dir $cell.gds]]
}

test "write_gds: a missing layout or no cell named fails and writes no GDS" {
    set dir [scratch write_gds_missing]
    set ::env(RENKIT_MAG_DIR) $dir
    set ::env(RENKIT_GDS_DIR) $dir
    try {
        expect_error "*no layout*nosuchcell.mag*" {
            exec {*}[magic_command] tools/write_gds.tcl nosuchcell </dev/null 2>@1
        }
        expect_equal [file exists [file join $dir nosuchcell.gds]] 0 "GDS of the missing cell"
        expect_error "*no cell named*" {exec {*}[magic_command] tools/write_gds.tcl </dev/null 2>@1}
    } finally {
        unset ::env(RENKIT_MAG_DIR) ::env(RENKIT_GDS_DIR)
    }
}

# The library cells' natives are 0.42 and 0.6 um wide. At 0.445 um the widening is 12.5 nm a side,
# off the grid.
test "triode_stack: the p-tap ring keeps 180 nm from HVI at native W of 0.445 um" {
    triode_hvi triode-hvi-0.445 [with_option $triode -wn 0.445]
}

foreach cell {rk_triode_50k rk_triode_200k} {
    test "triode_stack: $cell keeps 180 nm from HVI to its p-tap ring" [list apply {{cell} {
        source renkit/cells.tcl
        set spec [dict get $renkit_cells $cell]
        triode_hvi $cell-hvi [concat $spec [list -name $cell]]
    }} $cell]
}
