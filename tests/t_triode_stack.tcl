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
