# SPICE text of the chain benches, from the sizes in sizing/sizes.tcl

source [file join [file dirname [file normalize [info script]]] .. .. sizing lib circuit.tcl]

# fixed_vref is Vref of the closed chain at tt, 27 degC in the sizing report, which the open
# benches hold (tests/t_supply.tcl keeps it within 3 mV of the report)
namespace eval decks {
    variable stages 4
    variable fixed_vref 0.605
}

# One add/subtract nfet of the sizes' units for KEY, each unit in its own well with its body on
# its source
proc decks::addsub {name drain gate source sizes key} {
    return [circuit::addsub_device $name $drain $gate $source $sizes [circuit::addsub_units $sizes $key]]
}

# A subtract follower from OUT's level IN down to NEXT: its native cascode from VDD, gate on IN,
# holds the follower's drain (node DRAIN) one native Vgs from IN, then the follower, its sink and,
# where the sizes give addsub.cap, a MIM cap from NEXT to VSS. Sizes without addsub.cascode (the
# stage-loop sizing, for the studies) give a bare follower.
proc decks::subtract {name vdd in next drain half sizes} {
    set lines {}
    if {[dict exists $sizes addsub cascode]} {
        lappend lines [circuit::addsub_cascode ${name}cascode $vdd $in $drain 0 $sizes]
    } else {
        set drain $vdd
    }
    lappend lines {*}[addsub ${name}follower $drain $in $next $sizes units]
    lappend lines {*}[addsub ${name}sink $next $half 0 $sizes units]
    lappend lines {*}[circuit::addsub_cap ${name}cap $next 0 $sizes]
    return $lines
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
# node whose voltage multiplies the ideal currents. With PROBED, each stage's FB is node fbK,
# joined to its OUT by a Middlebrook probe (decks::probe).
proc decks::chain {stage sizes {open 0} {scale ""} {probed 0}} {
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
    lappend lines {*}[addsub divtop vref vref half $sizes divider_units]
    lappend lines {*}[addsub divbottom half half 0 $sizes divider_units]
    set input half
    for {set index 1} {$index <= $stages} {incr index} {
        if {$probed} {
            lappend lines "Xstage$index vdd 0 $input fl$index o$index bias $stage" \
                {*}[probe fb$index fl$index o$index $index]
        } else {
            lappend lines "Xstage$index vdd 0 $input o$index o$index bias $stage"
        }
        if {$index in $after} {
            set next i[expr {$index + 1}]
            lappend lines {*}[subtract s$index vdd o$index $next fd$index half $sizes]
            set input $next
        } else {
            set input o$index
        }
    }
    return $lines
}

# Middlebrook probe K between a stage's OUT and its FB pin (node PIN): Vz in series, with FB on
# its plus side, Vl to read the current into the pin and Iz into FB. It stays at zero until the
# control script turns one source on.
proc decks::probe {fb pin out index} {
    return [list "Vl$index $fb $pin 0" "Vz$index $fb $out dc 0 ac 0" "Iz$index 0 $fb dc 0 ac 0"]
}

# Each stage again at the chain's levels, with its loop opened at FB by a Middlebrook
# probe and its real load: the follower where one follows and the next stage with its own loop
# closed. Each copy's input is an ideal copy of its level in the chain.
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
        lappend lines {*}[probe tfb$index tfl$index tout$index $index]
        if {$index < $stages} {
            set load tout$index
            if {$index in $after} {
                lappend lines {*}[subtract ts$index vdd tout$index tnext$index tfd$index thalf $sizes]
                set load tnext$index
            }
            lappend lines "Xload$index vdd 0 $load tlo$index tlo$index tbias $stage"
        }
    }
    return $lines
}

# Two AC runs a probe, each stage's in turn, into loopK_v.txt and loopK_i.txt. OUT and FB name
# each probe's nodes without its stage number.
proc decks::stage_loop_control {{prefix ""} {out tout} {fb tfb}} {
    variable stages
    set lines [list .control "set num_threads=1" "set wr_singlescale" op]
    for {set index 1} {$index <= $stages} {incr index} {
        foreach {kind source vectors} [list \
            v vz$index "vr($out$index) vi($out$index) vr($fb$index) vi($fb$index)" \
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
            lappend lines {*}[subtract ts$sign vdd tout$sign tnext$sign tfd$sign thalf $sizes]
            set load tnext$sign
        }
        lappend lines "Xload$sign vdd 0 $load tlo$sign tlo$sign bias $stage"
    }
    return $lines
}

# The closed chain from a supply ramp. The operating point takes the sources' DC values, the
# transient their ramps; the ideal currents follow the ramp so that none forces a dead supply.
proc decks::chain_step {stage sizes} {
    set lines [list "Vramp ramp 0 dc 1 pwl(0 0 10u 1)"]
    lappend lines {*}[chain $stage $sizes 0 ramp]
    return $lines
}

# The stage of its exported netlist NETLIST (the text of cells/rk_ptat_stage.spice) as a
# subcircuit named NAME. It places the stage's primitives by their own names, so that signoff
# gives them their extracted netlists, while rk_ptat_stage itself takes its cells' schematics.
proc decks::laid_stage {netlist name} {
    set lines {}
    set state before
    foreach line [split $netlist \n] {
        if {[regexp -nocase {^\.subckt\s+rk_ptat_stage\s+(.*)$} $line -> ports]} {
            if {$state ne "before"} {
                error "decks: the stage netlist defines rk_ptat_stage twice"
            }
            set state inside
            lappend lines ".subckt $name [string trim $ports]"
        } elseif {$state eq "inside" && [regexp -nocase {^\.ends} $line]} {
            set state after
            lappend lines ".ends $name"
        } elseif {$state eq "inside" && [regexp {^[Xx]} $line]} {
            lappend lines $line
        } elseif {$state eq "inside" && ![regexp {^\s*(\*|$)} $line]} {
            error "decks: the stage netlist has a line that is no instance: \"$line\""
        }
    }
    switch $state {
        before {error "decks: the stage netlist has no .subckt rk_ptat_stage"}
        inside {error "decks: the stage netlist has no .ends"}
    }
    return $lines
}

# The library and cell lines under a deck's title
proc decks::header_includes {cells} {
    set lines [list ".lib \$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt"]
    foreach cell $cells {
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

# The stage's primitive cells, as the stage's sizes name them
proc decks::stage_cells {sizes} {
    set cells {rk_stage_pair rk_stage_mirror rk_stage_miller}
    if {[dict exists $sizes stage mirror_cap]} {
        lappend cells rk_stage_mirror_cap
    }
    return $cells
}

# The bench decks as a dict of name to text. Given the stage's exported netlist NETLIST, the two
# benches of the closed chain, chain_loop and chain_step, also get a twin, NAME_laid, on a copy of
# the stage whose primitives signoff takes from their layouts.
proc decks::all {sizes {netlist ""}} {
    set primitives [stage_cells $sizes]
    set note "* Generated by benches/rk_blocks/write_decks.tcl from sizing/sizes.tcl; do not edit"
    set variants [list {} rk_ptat_stage [header_includes [concat rk_ptat_stage $primitives]] {} ""]
    if {$netlist ne ""} {
        set note_laid "* Generated by benches/rk_blocks/write_decks.tcl from sizing/sizes.tcl and the stage's exported netlist; do not edit"
        lappend variants _laid rk_ptat_stage_laid [header_includes $primitives] \
            [concat [list $note_laid "* the stage, its pair, mirror and caps from their layouts"] \
                [laid_stage $netlist rk_ptat_stage_laid]] ", the stage's primitives as laid out"
    }
    # The divider carries tens of pA when cold, so gmin must stay far under its conductance
    set options ".options gmin=1e-14 reltol=1e-4"
    # The supply benches resolve the divider's picoamperes when cold: with the default abstol of
    # 1 pA the operating point at ss, -40 degC counts the divider as balanced 30 mV off its level
    set supply_options ".options gmin=1e-14 reltol=1e-4 abstol=1e-15"
    lassign [circuit::op_recovery] recovery_options recovery
    set result {}

    # The plain stage; stage_loop, stage_step and the supply benches have no twin
    lassign [lrange $variants 1 2] stage includes
    set lines [list "stage_loop: loop gain of each PTAT stage at its chain level, broken at FB" {*}$includes]
    lappend lines $note $options "Vdd vdd 0 {vdd}" {*}[stage_loop $stage $sizes] {*}[stage_loop_control] .end
    dict set result stage_loop [join $lines \n]\n

    set lines [list "stage_step: stage 1 as a follower from input steps of +0.2 V and -0.2 V" {*}$includes]
    lappend lines $note $options "Vdd vdd 0 {vdd}" {*}[stage_step $stage $sizes] ".options method=gear"
    lappend lines {*}[settling {op "let up_op = v(toutup)" "let down_op = v(toutdown)"} \
        {up toutup op1.up_op down toutdown op1.down_op}]
    dict set result stage_step [join $lines \n]\n

    foreach {suffix twin twin_includes body laid} $variants {
        set top [expr {$suffix eq "" ? [list $note] : $body}]

        set lines [list "chain_loop$suffix: loop gain of each PTAT stage in the chain, broken at its FB$laid" {*}$twin_includes]
        lappend lines {*}$top $options "Vdd vdd 0 {vdd}" {*}[chain $twin $sizes 1 "" 1] \
            {*}[stage_loop_control "" o fb] .end
        dict set result chain_loop$suffix [join $lines \n]\n

        set lines [list "chain_step$suffix: the four stages and the add/subtract path from a 10 us supply ramp$laid" {*}$twin_includes]
        lappend lines {*}$top $supply_options "Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})" {*}[chain_step $twin $sizes] $recovery_options
        # The transient op takes the sources at time zero, where the ramps start from nothing, so the
        # ramps are held at their end for the reference op and put back for the transient
        lappend lines {*}[settling [list "let vsupply = @vdd\[dc\]" \
            "alter @vdd\[pwl\] = \[ 0 \$&vsupply 1 \$&vsupply \]" "alter @vramp\[pwl\] = \[ 0 1 1 1 \]" \
            $recovery op "let vref_op = v(vref)" \
            "alter @vdd\[pwl\] = \[ 0 0 10u \$&vsupply \]" "alter @vramp\[pwl\] = \[ 0 0 10u 1 \]"] \
            {vref vref op1.vref_op}]
        dict set result chain_step$suffix [join $lines \n]\n
    }

    set lines [list "chain_line: Vref of the closed chain at 1.1 and 1.3 V, core and averaging ideal" {*}$includes]
    lappend lines $note $supply_options $recovery_options "Vdd vdd 0 {vdd}" {*}[chain $stage $sizes]
    lappend lines {*}[line_control $recovery]
    dict set result chain_line [join $lines \n]\n

    set lines [list "chain_psrr: Vref's response to 1 V of AC on VDD, core and averaging ideal" {*}$includes]
    lappend lines $note $supply_options $recovery_options "Vdd vdd 0 dc {vdd} ac 1" {*}[chain $stage $sizes]
    lappend lines {*}[psrr_control $recovery]
    dict set result chain_psrr [join $lines \n]\n
    return $result
}

# Vref at each supply end into chain_line.txt, and each operating point's Vref and divider
# into chain_line_op_low.txt and chain_line_op_high.txt for the post script's check. RECOVERY is
# the op's last resort (circuit::op_recovery).
proc decks::line_control {recovery} {
    set lines [list .control "set num_threads=1" $recovery]
    set redirect >
    foreach {name vdd} {low 1.1 high 1.3} {
        lappend lines "alter vdd dc=$vdd" op "let vref_$name = v(vref)" "let half_$name = v(half)" \
            "echo \"$vdd \$&vref_$name\" $redirect chain_line.txt" \
            "echo \"\$&vref_$name \$&half_$name\" > chain_line_op_$name.txt"
        set redirect >>
    }
    lappend lines .endc .end
    return $lines
}

# The operating point, found by Newton and, where it fails, the transient op of RECOVERY, which
# also lets the divider settle when cold; then the AC from 0.1 Hz with a point at 1 kHz
proc decks::psrr_control {recovery} {
    return [list .control "set num_threads=1" "set wr_singlescale" $recovery op \
        "let op_vref = v(vref)" "let op_half = v(half)" \
        {echo "$&op_vref $&op_half" > chain_psrr_op.txt} \
        "ac dec 10 0.1 1e6" "wrdata chain_psrr_ac.txt v(vref)" .endc .end]
}
