# The model-bin table's pieces: the kit's bins, the edges a size sits on, the step between bins
# and the reader of the device runs' currents (sizing/lib/bins.tcl)

source sizing/lib/bins.tcl
source sizing/lib/chain.tcl

# Currents of one axis around a drawn size of 1 uA: the neighbour below the edge carries JUMP
# times what the drawn size's bin would give it, and the smooth change is SLOPE per grid
proc bins_axis {jump {slope 1.002}} {
    set drawn 1e-6
    return [list [expr {$drawn / $slope * $jump}] $drawn [expr {$drawn * $slope}]]
}

test "bins: a jump of 1.05 % between bins fails the 1 % limit" {
    set step [bins::step {*}[bins_axis 1.0105]]
    expect_near $step 1.05 1e-6 step
    expect_equal [bins::within $step] 0 within
}

test "bins: a jump of 0.95 % between bins passes the 1 % limit" {
    set step [bins::step {*}[bins_axis 1.0095]]
    expect_near $step 0.95 1e-6 step
    expect_equal [bins::within $step] 1 within
}

test "bins: a jump of 0.95 % downwards passes and 1.05 % downwards fails" {
    expect_equal [bins::within [bins::step {*}[bins_axis [expr {1 / 1.0095}]]]] 1 "0.95 %"
    expect_equal [bins::within [bins::step {*}[bins_axis [expr {1 / 1.0105}]]]] 0 "1.05 %"
}

test "bins: the two sides of an edge in either order give the same step" {
    lassign [bins_axis 1.03 1.01] below drawn above
    expect_near [bins::step $below $drawn $above] [bins::step $above $drawn $below] 1e-12 step
    expect_near [bins::step $below $drawn $above] 3.0 1e-6 step
}

test "bins: a smooth change with no jump gives no step" {
    expect_near [bins::step {*}[bins_axis 1.0 1.05]] 0.0 1e-9 step
}

test "bins: a current of zero or not a number has no step" {
    expect_error "*zero*" {bins::step 1e-6 0 1e-6}
    expect_error "*not a number*" {bins::step 1e-6 nan 1e-6}
}

test "bins: the device run's currents are read by name" {
    set names {vd1_drawn vd1_w_minus vd1_w_plus vd1_l_minus vd1_l_plus}
    set currents [bins::read_currents tests/cases/bins_currents_good.txt $names]
    expect_equal [dict keys $currents] $names names
    expect_near [dict get $currents vd1_w_minus] -2.451e-9 1e-15 w_minus
}

test "bins: a run that printed no current for a name fails" {
    expect_error "*printed no current i(vd1_w_plus)*" {
        bins::read_currents tests/cases/bins_currents_missing.txt {vd1_drawn vd1_w_plus}
    }
}

test "bins: a garbled current fails" {
    expect_error "*not a number*" {
        bins::read_currents tests/cases/bins_currents_garbled.txt {vd1_drawn vd1_w_minus}
    }
}

test "bins: a current printed twice fails" {
    expect_error "*twice*" {bins::read_currents tests/cases/bins_currents_twice.txt {vd1_drawn}}
}

test "bins: a missing run log fails" {
    expect_error "*no device run log*" {bins::read_currents tests/cases/bins_no_such_log.txt {vd1_drawn}}
}

# The good case at W/L 1/1 um. Scaled by L/W the W runs give 2.463317, 2.34 and 2.330687 nA, so
# ln(2.463317/2.34) + ln(2.330687/2.34) = 0.051358 - 0.003988 = 0.047370 and the step is
# exp(0.047370) - 1 = 4.85 %. The L runs give 2.340240, 2.34 and 2.339640 nA, a step of 0.01 %.
test "bins: the steps of one instance from its five runs" {
    set currents [bins::read_currents tests/cases/bins_currents_good.txt \
        {vd1_drawn vd1_w_minus vd1_w_plus vd1_l_minus vd1_l_plus}]
    set runs {}
    foreach {variant w l} {drawn 1 1 w_minus 0.995 1 w_plus 1.005 1 l_minus 1 0.995 l_plus 1 1.005} {
        dict set runs $variant [list $w $l [dict get $currents vd1_$variant]]
    }
    lassign [bins::size_steps $runs] w_step l_step
    expect_near $w_step 4.85 0.01 "W step"
    expect_equal [bins::within $w_step] 0 "W within"
    expect_near $l_step 0.01 0.005 "L step"
    expect_equal [bins::within $l_step] 1 "L within"
}

test "bins: an axis with a neighbour missing has no step" {
    lassign [bins::size_steps {drawn {0.42 0.5 1e-6} w_plus {0.425 0.5 1.01e-6}}] w_step l_step
    expect_equal $w_step "" "W step"
    expect_equal $l_step "" "L step"
}

test "bins: the kit's native bins are read from the combined models" {
    set bins [bins::kit_bins sky130A nfet_03v3_nvt]
    expect_equal [llength $bins] 8 bins
    expect_equal [bins::edges_at $bins 4 0.6] {4 0.6} "edges at 4/0.6"
    expect_equal [bins::edges_at $bins 4 0.55] {4 {}} "edges at 4/0.55"
    expect_equal [bins::edges_at $bins 0.42 0.5] {{} {}} "edges at the kit's smallest size"
}

test "bins: a size at the kit's smallest L runs no shorter neighbour" {
    set variants [lmap variant [bins::variants sky130A nfet_03v3_nvt 0.42 0.5] {lindex $variant 0}]
    expect_equal $variants {drawn w_plus l_plus} variants
}

test "bins: a size outside every bin fails" {
    expect_error "*outside every bin*" {bins::variants sky130A nfet_03v3_nvt 4 1.0}
}

test "bins: a device that is not in the kit fails" {
    expect_error "*has no MOS device nfet_09v9_nokit*" {bins::kit_bins sky130A nfet_09v9_nokit}
}

test "bins: the kit nokit fails" {
    expect_error "*no kit nokit*" {bins::kit_bins nokit nfet_01v8_lvt}
}

# A deck with a subcircuit inside a subcircuit, a tied dummy and a kit device that is no MOS
test "bins: a netlist is flattened with ngspice's node names" {
    set text {* flatten case
.subckt inner a b
Xm1 a b mid mid sky130_fd_pr__nfet_01v8_lvt w=1.1 l=4
Xm2 mid b 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.1 L=4 nf=1
Xdummy b b b b sky130_fd_pr__nfet_01v8_lvt w=1.1 l=4
.ends inner
.subckt outer top in
Xi top in inner
Xc top in sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends outer
Vdd vdd 0 1.2
Xo vdd g outer
.control
op
.endc
.end}
    set found [bins::flatten $text .]
    expect_equal [llength $found] 3 instances
    set first [lindex $found 0]
    expect_equal [dict get $first path] xo.xi.xm1 path
    expect_equal [lmap terminal {d g s b} {dict get $first $terminal}] {vdd g xo.xi.mid xo.xi.mid} nodes
    expect_equal [dict get [lindex $found 1] s] 0 ground
    expect_equal [lmap instance $found {bins::dummy $instance}] {0 0 1} dummies
    expect_equal [bins::size_key $first] "nfet_01v8_lvt 1.1/4" key
}

test "bins: an instance of an unknown subcircuit fails" {
    expect_error "*neither a kit device nor a subcircuit*" {bins::flatten "* case\nXa a b nokit_cell" .}
}

# The chain sweep's live-state check, with the divider within and past 2 mV of half of Vref
proc bins_chain_table {vref half} {
    return [dict create temp-sweep {125 27 -40} v(vref) [list 0.605 0.604 $vref] v(half) [list 0.3025 0.302 $half]]
}

test "chain: a sweep with the divider 1.9 mV off half of Vref passes" {
    chain::check_settled [bins_chain_table 0.606 [expr {0.303 + 0.0019}]]
    chain::check_settled [bins_chain_table 0.606 [expr {0.303 - 0.0019}]]
}

test "chain: a sweep with the divider 2.1 mV off half of Vref fails, in either sign" {
    expect_error "*not settled*" {chain::check_settled [bins_chain_table 0.606 [expr {0.303 + 0.0021}]]}
    expect_error "*not settled*" {chain::check_settled [bins_chain_table 0.606 [expr {0.303 - 0.0021}]]}
}

test "chain: a sweep that lands on the dead state fails" {
    expect_error "*dead state*" {chain::check_settled [bins_chain_table 0.29 0.145]}
}

test "chain: with the add/subtract bodies at VSS the divider is not held to half of Vref" {
    chain::check_settled [bins_chain_table 0.606 0.330] 0
    expect_error "*dead state*" {chain::check_settled [bins_chain_table 0.29 0.145] 0}
}
