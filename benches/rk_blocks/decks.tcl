# SPICE text of the chain benches, from the sizes in sizing/sizes.tcl

source [file join [file dirname [file normalize [info script]]] .. .. sizing lib circuit.tcl]

namespace eval decks {
    variable stages 4
    variable fixed_vref 0.612
}

# One add/subtract nfet in its own well, body on its source
proc decks::addsub {name drain gate source sizes} {
    return [circuit::mos $name $drain $gate $source $source [circuit::require $sizes {addsub model}] \
        [circuit::length $sizes {addsub w}] [circuit::length $sizes {addsub l}]]
}

# An ideal current of the sizes' law into NODE; SCALE multiplies it (a node voltage in the ramp)
proc decks::law_current {name from to sizes key {scale ""}} {
    set current [circuit::require $sizes [list $key current]]
    set law [circuit::require $sizes [list $key law]]
    set factor [expr {$scale eq "" ? "" : "v($scale)*"}]
    return "B$name $from $to I = ${factor}${current}*pwr((temper+273.15)/300.15, $law)"
}

# The chain closed through an ideal core and averaging: nodes half, i1..i4, o1..o4, vref.
# With OPEN, Vref is held at its value at tt, 27 degC in the sizing report instead, so that the
# chain has one operating point; closed, it also has one with every stage off. SCALE names a
# node whose voltage multiplies the ideal currents.
proc decks::chain {stage sizes {open 0} {scale ""}} {
    variable fixed_vref
    variable stages
    set after [circuit::require $sizes {chain subtract_after}]
    set lines [list "* ideal core and averaging, bias diode from the tail unit"]
    lappend lines [law_current core 0 e $sizes pnp $scale]
    lappend lines "Xd1 0 0 e [circuit::model pnp_05v5]"
    lappend lines [law_current bias bias 0 $sizes bias $scale]
    lappend lines [circuit::mos biasdiode bias bias vdd vdd \
        [circuit::require $sizes {stage tail model}] [circuit::length $sizes {stage tail w}] \
        [circuit::length $sizes {stage tail l}]]
    if {$open} {
        lappend lines "Vvref vref 0 $fixed_vref"
    } else {
        lappend lines "Baverage vref 0 V = 0.5 * (v(e) + v(o$stages))"
    }
    lappend lines "* add/subtract path"
    lappend lines [addsub divtop vref vref half $sizes]
    lappend lines [addsub divbottom half half 0 $sizes]
    set input half
    for {set index 1} {$index <= $stages} {incr index} {
        lappend lines "Xstage$index vdd 0 $input o$index o$index bias $stage"
        if {$index in $after} {
            set next i[expr {$index + 1}]
            lappend lines [addsub follower$index vdd o$index $next $sizes]
            lappend lines [addsub sink$index $next half 0 $sizes]
            set input $next
        } else {
            set input o$index
        }
    }
    return $lines
}

# Each stage again at the chain's levels, with its loop opened at FB by a Middlebrook
# probe (Vz in series, Iz into FB) and its real load: the follower where one follows and the
# next stage with its own loop closed. The probes stay at zero until the control script turns
# one on.
proc decks::stage_loop {stage sizes} {
    variable stages
    set after [circuit::require $sizes {chain subtract_after}]
    set lines [chain $stage $sizes 1]
    lappend lines "* stages under test, on their own bias diode"
    lappend lines [law_current tbias tbias 0 $sizes bias]
    lappend lines [circuit::mos tbiasdiode tbias tbias vdd vdd \
        [circuit::require $sizes {stage tail model}] [circuit::length $sizes {stage tail w}] \
        [circuit::length $sizes {stage tail l}]]
    lappend lines "Ehalf thalf 0 half 0 1"
    for {set index 1} {$index <= $stages} {incr index} {
        set level [expr {$index == 1 ? "half" : "i$index"}]
        if {$index > 1 && [expr {$index - 1}] ni $after} {
            set level o[expr {$index - 1}]
        }
        lappend lines "Ein$index tin$index 0 $level 0 1"
        lappend lines "Xdut$index vdd 0 tin$index tfl$index tout$index tbias $stage"
        lappend lines "Vl$index tfb$index tfl$index 0"
        lappend lines "Vz$index tfb$index tout$index dc 0 ac 0"
        lappend lines "Iz$index 0 tfb$index dc 0 ac 0"
        if {$index < $stages} {
            set load tout$index
            if {$index in $after} {
                lappend lines [addsub tfollower$index vdd tout$index tnext$index $sizes]
                lappend lines [addsub tsink$index tnext$index thalf 0 $sizes]
                set load tnext$index
            }
            lappend lines "Xload$index vdd 0 $load tlo$index tlo$index tbias $stage"
        }
    }
    return $lines
}

proc decks::stage_loop_control {{prefix ""}} {
    variable stages
    set lines [list .control "set num_threads=1" "set wr_singlescale" op]
    for {set index 1} {$index <= $stages} {incr index} {
        foreach {kind source vectors} [list \
            v vz$index "vr(tout$index) vi(tout$index) vr(tfb$index) vi(tfb$index)" \
            i iz$index "real(i(vz$index)) imag(i(vz$index)) real(i(vl$index)) imag(i(vl$index))"] {
            lappend lines "alter $source acmag=1" "ac dec 20 0.1 1e9" \
                "wrdata ${prefix}loop${index}_$kind.txt $vectors" "alter $source acmag=0"
        }
    }
    lappend lines .endc
    return $lines
}

# Stage 1 as a follower at its level in the chain, stepped up by 0.2 V in one copy and down in
# the other at 5 us, and back at 40 us; each drives the follower and stage 2 as in the chain.
proc decks::stage_step {stage sizes} {
    set after [circuit::require $sizes {chain subtract_after}]
    set lines [chain $stage $sizes 1]
    lappend lines "Ehalf thalf 0 half 0 1"
    foreach {sign step} {up 0.2 down -0.2} {
        lappend lines "Vstep$sign tin$sign thalf dc 0 pwl(0 0 5u 0 5.01u $step 40u $step 40.01u 0)"
        lappend lines "Xdut$sign vdd 0 tin$sign tout$sign tout$sign bias $stage"
        set load tout$sign
        if {1 in $after} {
            lappend lines [addsub tfollower$sign vdd tout$sign tnext$sign $sizes]
            lappend lines [addsub tsink$sign tnext$sign thalf 0 $sizes]
            set load tnext$sign
        }
        lappend lines "Xload$sign vdd 0 $load tlo$sign tlo$sign bias $stage"
    }
    return $lines
}

# The closed chain from a supply ramp. The operating point takes the sources' DC values, the
# transient their ramps; the ideal currents follow the ramp so that none forces a dead supply.
proc decks::chain_step {stage sizes} {
    set lines [list "Vramp ramp 0 dc 1 pwl(0 0 10u 1)" "Btemp tempnode 0 V = temper"]
    lappend lines {*}[chain $stage $sizes 0 ramp]
    return $lines
}

proc decks::header {title includes} {
    set lines [list $title ".lib \$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt"]
    foreach cell $includes {
        lappend lines ".include cells/$cell.spice"
    }
    return $lines
}

# Control lines of a 100 us transient after PREPARE, which print the worst peak to peak from 80
# to 100 us and the worst end value's distance from its reference over NODES ({name node
# reference} each)
proc decks::settling {prepare nodes} {
    set lines [list .control "set num_threads=1" {*}$prepare "tran 10n 100u"]
    set ripples {}
    set errors {}
    foreach {name node reference} $nodes {
        lappend lines "meas tran ${name}_pp pp v($node) from=80u to=100u" \
            "meas tran ${name}_end find v($node) at=100u"
        lappend ripples ${name}_pp
        lappend errors "abs(${name}_end - $reference)"
    }
    set worst [expr {[llength $ripples] > 1 ? "max([join $ripples {, }])" : [lindex $ripples 0]}]
    lappend lines "let ripple_mv = 1000 * $worst"
    set worst [expr {[llength $errors] > 1 ? "max([join $errors {, }])" : [lindex $errors 0]}]
    lappend lines "let error_mv = 1000 * $worst" {echo "ripple_mv = $&ripple_mv"} \
        {echo "error_mv = $&error_mv"} .endc .end
    return $lines
}

# The three bench decks as a dict of name to text
proc decks::all {sizes} {
    set stage rk_ptat_stage
    set cells {rk_ptat_stage rk_stage_pair rk_stage_mirror rk_stage_miller}
    set note "* Generated by benches/rk_blocks/write_decks.tcl from sizing/sizes.tcl; do not edit"
    # The divider carries tens of pA when cold, so gmin must stay far under its conductance
    set options ".options gmin=1e-14 reltol=1e-4"
    set result {}

    set lines [header "stage_loop: loop gain of each PTAT stage at its chain level, broken at FB" $cells]
    lappend lines $note $options "Vdd vdd 0 {vdd}" {*}[stage_loop $stage $sizes] {*}[stage_loop_control] .end
    dict set result stage_loop [join $lines \n]\n

    set lines [header "stage_step: stage 1 as a follower from input steps of +0.2 V and -0.2 V" $cells]
    lappend lines $note $options "Vdd vdd 0 {vdd}" {*}[stage_step $stage $sizes] ".options method=gear"
    lappend lines {*}[settling {op "let up_op = v(toutup)" "let down_op = v(toutdown)"} \
        {up toutup op1.up_op down toutdown op1.down_op}]
    dict set result stage_step [join $lines \n]\n

    set lines [header "chain_step: the four stages and the add/subtract path from a 10 us supply ramp" $cells]
    lappend lines $note $options "Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})" {*}[chain_step $stage $sizes] ".options method=gear"
    # A cold op of the closed chain can land on its dead state, so the operating point is
    # followed down in temperature from 125 degC, as the sizing decks do, and read at the run's
    # own temperature
    lappend lines {*}[settling {op "let run_temp = v(tempnode)" {set run_temp = "$&run_temp"} \
        "dc temp 125 -40 -5" {meas dc vref_op find v(vref) at=$run_temp}} {vref vref dc1.vref_op}]
    dict set result chain_step [join $lines \n]\n
    return $result
}
