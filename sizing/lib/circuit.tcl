# SPICE text of the chain's blocks from kit devices, one instance per unit as Magic extracts them

namespace eval circuit {
    variable models {
        pfet_01v8_lvt sky130_fd_pr__pfet_01v8_lvt
        nfet_01v8_lvt sky130_fd_pr__nfet_01v8_lvt
        nfet_03v3_nvt sky130_fd_pr__nfet_03v3_nvt
        pnp_05v5 sky130_fd_pr__pnp_05v5_W3p40L3p40
        cap_mim_m3_1 sky130_fd_pr__cap_mim_m3_1
    }
}

proc circuit::model {name} {
    variable models
    if {![dict exists $models $name]} {
        error "circuit: no kit device $name (known: [join [dict keys $models] {, }])"
    }
    return [dict get $models $name]
}

proc circuit::require {sizes path} {
    if {![dict exists $sizes {*}$path]} {
        error "circuit: the sizes have no [join $path .]"
    }
    set value [dict get $sizes {*}$path]
    return $value
}

proc circuit::count {sizes path} {
    set value [require $sizes $path]
    if {![string is integer -strict $value] || $value < 1} {
        error "circuit: [join $path .] must be a whole number of at least 1, not \"$value\""
    }
    return $value
}

proc circuit::length {sizes path} {
    set value [require $sizes $path]
    if {![string is double -strict $value] || $value <= 0} {
        error "circuit: [join $path .] must be a positive length, not \"$value\""
    }
    return $value
}

proc circuit::mos {name drain gate source body device w l} {
    return "X$name $drain $gate $source $body [model $device] w=$w l=$l"
}

# The units of COUNT strings of SERIES units from TOP to BOTTOM, as {suffix lower upper}: a unit's
# name is PREFIX and SUFFIX, and the nets between units are PREFIX_STRING_UNIT
proc circuit::string_units {prefix top bottom count series} {
    set units {}
    for {set string 1} {$string <= $count} {incr string} {
        set upper $top
        for {set unit 1} {$unit <= $series} {incr unit} {
            set lower [expr {$unit == $series ? $bottom : "${prefix}_${string}_$unit"}]
            lappend units [list ${string}_$unit $lower $upper]
            set upper $lower
        }
    }
    return $units
}

# COUNT strings of SERIES units from TOP to BOTTOM, each unit its own instance with its drain on
# the lower net
proc circuit::strings {prefix top bottom gate body device w l count series} {
    set lines {}
    foreach unit [string_units $prefix $top $bottom $count $series] {
        lassign $unit suffix lower upper
        lappend lines [mos $prefix$suffix $lower $gate $upper $body $device $w $l]
    }
    return $lines
}

proc circuit::parallel {prefix drain gate source body device w l count} {
    set lines {}
    for {set unit 1} {$unit <= $count} {incr unit} {
        lappend lines [mos $prefix$unit $drain $gate $source $body $device $w $l]
    }
    return $lines
}

# Follower with a built-in offset: a pfet pair of ratio N on a tail from BIAS, an nfet mirror of
# gain K, and a common-source second stage with its Miller cap, whose amplifier is cascoded by
# natives with their gates at VSS. Ports VDD VSS IN FB OUT BIAS. For the supply study, the bias
# copies named in HELD (tails, loads, nulling) hang from the extra ports VDDHOLD and BIASHOLD.
proc circuit::stage {name sizes {held {}}} {
    check_held $held
    foreach {part short} {pair p tail t mirror m cascode c amplifier a} {
        set ${short}w [length $sizes [list $part w]]
        set ${short}l [length $sizes [list $part l]]
        set ${short}model [require $sizes [list $part model]]
    }

    set ports "vdd vss in fb out bias"
    if {[llength $held]} {
        append ports " vddhold biashold"
    }
    foreach group {tails loads nulling} {
        set supply($group) [expr {$group in $held ? {biashold vddhold} : {bias vdd}}]
    }
    set lines [list ".subckt $name $ports"]
    lappend lines "* tail"
    lappend lines {*}[parallel tail s {*}$supply(tails) [lindex $supply(tails) 1] $tmodel $tw $tl \
        [count $sizes {tail units}]]
    lappend lines "* pair, side A on IN and side B on FB, well on the common source"
    lappend lines {*}[strings pa s da in s $pmodel $pw $pl [count $sizes {pair ma}] [count $sizes {pair sa}]]
    lappend lines {*}[strings pb s db fb s $pmodel $pw $pl [count $sizes {pair mb}] [count $sizes {pair sb}]]
    set place [cascode_place $sizes]
    set cunits [count $sizes {cascode units}]
    set aunits [count $sizes {amplifier units}]
    lappend lines "* mirror, diode on side B"
    lappend lines {*}[parallel md db db vss vss $mmodel $mw $ml [count $sizes {mirror b}]]
    if {$place eq "amplifier"} {
        lappend lines {*}[parallel mo da db vss vss $mmodel $mw $ml [count $sizes {mirror a}]]
        lappend lines "* second stage, native cascode with its gate at VSS"
        lappend lines {*}[parallel amp x da vss vss $amodel $aw $al $aunits]
        lappend lines {*}[parallel nc out vss x vss $cmodel $cw $cl $cunits]
    } else {
        lappend lines "* native cascode on the mirror's output, gate at VSS, kept for comparison"
        lappend lines {*}[parallel mo x db vss vss $mmodel $mw $ml [count $sizes {mirror a}]]
        lappend lines {*}[parallel nc da vss x vss $cmodel $cw $cl $cunits]
        lappend lines "* second stage"
        lappend lines {*}[parallel amp out da vss vss $amodel $aw $al $aunits]
    }
    lassign [load_unit $sizes] lw ll
    lappend lines {*}[parallel load out {*}$supply(loads) [lindex $supply(loads) 1] $tmodel $lw $ll \
        [count $sizes {load units}]]
    set side [mim_side [length $sizes {miller c}]]
    if {[dict exists $sizes nulling]} {
        if {$place ne "amplifier"} {
            error "circuit: the nulling element needs the native cascode on the amplifier"
        }
        lappend lines {*}[nulling $sizes {*}$supply(nulling)]
        lappend lines "Xmiller mz out [model cap_mim_m3_1] w=$side l=$side"
    } else {
        lappend lines "Xmiller da out [model cap_mim_m3_1] w=$side l=$side"
    }
    if {[dict exists $sizes mirror_cap]} {
        set side [mim_side [length $sizes {mirror_cap c}]]
        lappend lines "* mirror node cap" "Xmirrorcap db vss [model cap_mim_m3_1] w=$side l=$side"
    }
    lappend lines ".ends $name"
    return [join $lines \n]
}

# Side in um of one square MIM plate of C pF at 2 fF/um2
proc circuit::mim_side {c} {
    return [format %.2f [expr {sqrt($c * 1000 / 2.0)}]]
}

# The load's unit W and L: its own where the sizes give them, else the tail's. A longer load
# unit adds its drain's capacitance to OUT, which the stage loop pays for.
proc circuit::load_unit {sizes} {
    if {[dict exists $sizes load w] || [dict exists $sizes load l]} {
        return [list [length $sizes {load w}] [length $sizes {load l}]]
    }
    return [list [length $sizes {tail w}] [length $sizes {tail l}]]
}

# The Miller cap's nulling element: nfets from DA to the cap in weak inversion, whose gate sits
# one replica Vgs above a copy of DA's level. A small copy of the bias line feeds the replica, so
# the channel resistance at zero Vds, VT over the copied current, follows 1/gm of the amplifier.
# The level device is the amplifier's unit scaled to the copy's current: level_units strings of
# level_series units each (one unit where the sizes give neither), so that its threshold
# mismatch, which the resistance follows exponentially, shrinks with its area while its W/L and
# its units' length stay the amplifier's.
proc circuit::nulling {sizes {bias bias} {vdd vdd}} {
    set model [require $sizes {nulling model}]
    set w [length $sizes {nulling w}]
    set l [length $sizes {nulling l}]
    set lines [list "* nulling element and its replica"]
    lappend lines {*}[parallel nz da ng mz vss $model $w $l [count $sizes {nulling units}]]
    lappend lines [mos nsource ng $bias $vdd $vdd [require $sizes {tail model}] \
        [length $sizes {nulling source_w}] [length $sizes {nulling source_l}]]
    lappend lines {*}[parallel nreplica ng ng y vss $model $w $l [count $sizes {nulling replica}]]
    lappend lines {*}[strings nlevel vss y y vss [require $sizes {amplifier model}] \
        [length $sizes {nulling level_w}] [length $sizes {amplifier l}] {*}[level_strings $sizes]]
    return $lines
}

# Strings and units a string of DA's level copy
proc circuit::level_strings {sizes} {
    set result {}
    foreach key {level_units level_series} {
        lappend result [expr {[dict exists $sizes nulling $key] ? [count $sizes [list nulling $key]] : 1}]
    }
    return $result
}

# Where the native cascode sits: on the amplifier (the design) or on the mirror's output
proc circuit::cascode_place {sizes} {
    set place [expr {[dict exists $sizes cascode place] ? [dict get $sizes cascode place] : "amplifier"}]
    if {$place ni {amplifier mirror}} {
        error "circuit: cascode.place must be amplifier or mirror, not \"$place\""
    }
    return $place
}

# Units of each add/subtract device: the divider's from addsub.divider_units, the followers' and
# sinks' from addsub.units, one each where the sizes give none
proc circuit::addsub_units {sizes key} {
    if {![dict exists $sizes addsub $key]} {
        return 1
    }
    return [count $sizes [list addsub $key]]
}

# One add/subtract device of UNITS parallel units, each in its own well with its body on its
# source (the design), or with every body at VSS for comparison
proc circuit::addsub_device {role drain gate source sizes units} {
    set body [expr {[dict exists $sizes addsub body] ? [dict get $sizes addsub body] : "source"}]
    if {$body ni {source vss}} {
        error "circuit: addsub.body must be source or vss, not \"$body\""
    }
    set well [expr {$body eq "source" ? $source : "vss"}]
    set model [require $sizes {addsub model}]
    set w [length $sizes {addsub w}]
    set l [length $sizes {addsub l}]
    if {$units == 1} {
        return [list [mos $role $drain $gate $source $well $model $w $l]]
    }
    return [parallel ${role}_ $drain $gate $source $well $model $w $l $units]
}

# An add/subtract subcircuit of two equal devices, each {name drain gate source}, of UNITS
# units each. EXTRA lines go in before .ends.
proc circuit::addsub_pair {name ports upper lower sizes units {extra {}}} {
    set lines [list ".subckt $name $ports"]
    foreach device_ports [list $upper $lower] {
        lassign $device_ports role drain gate source
        lappend lines {*}[addsub_device $role $drain $gate $source $sizes $units]
    }
    lappend lines {*}$extra ".ends $name"
    return [join $lines \n]
}

# Two equal nfets from VREF make HALF
proc circuit::divider {name sizes} {
    return [addsub_pair $name "vref half vss" {top vref vref half} {bottom half half vss} $sizes \
        [addsub_units $sizes divider_units]]
}

# Source follower whose Vgs is the divider's Vref/2, on a sink that copies the divider's current.
# Where the sizes give addsub.cascode, a native from VDD with its gate on IN holds the follower's
# drain one native Vgs from IN (node FD), so that the follower's Vds does not follow VDD.
proc circuit::subtract {name sizes} {
    set units [addsub_units $sizes units]
    set extra [addsub_cap cap out vss $sizes]
    if {![dict exists $sizes addsub cascode]} {
        return [addsub_pair $name "vdd in out half vss" {follower vdd in out} {sink out half vss} $sizes $units \
            $extra]
    }
    return [addsub_pair $name "vdd in out half vss" {follower fd in out} {sink out half vss} $sizes $units \
        [concat [list [addsub_cascode cascode vdd in fd vss $sizes]] $extra]]
}

# The MIM cap from a subtract follower's source (the next stage's IN) to VSS, where the sizes
# give addsub.cap (in pF); none otherwise
proc circuit::addsub_cap {name node vss sizes} {
    if {![dict exists $sizes addsub cap]} {
        return {}
    }
    set side [mim_side [length $sizes {addsub cap}]]
    return [list "X$name $node $vss [model cap_mim_m3_1] w=$side l=$side"]
}

# The subtract follower's native cascode, its body on the substrate node BODY
proc circuit::addsub_cascode {name drain gate source body sizes} {
    return [mos $name $drain $gate $source $body [require $sizes {addsub cascode model}] \
        [length $sizes {addsub cascode w}] [length $sizes {addsub cascode l}]]
}

# The copies whose supply path the supply study can hold
proc circuit::check_held {held} {
    foreach group $held {
        if {$group ni {tails loads nulling followers}} {
            error "circuit: no supply path \"$group\" to hold (tails, loads, nulling, followers)"
        }
    }
}

# Four stages with Vref/2 added at the input and taken out after the stages in AFTER. The
# averaging is ideal and the core is one PNP unit and an ideal bias, so the deck studies the
# chain alone. Nodes: i1..i4 and o1..o4 along the chain, ptat, e (VCTAT), vref, half.
# The copies named in HELD hang from VDDHOLD, a fixed HOLD volts, and their pfets' gates from
# BIASHOLD, a bias diode of their own there on the same ideal law, so that VDD reaches them no
# longer; with every copy held, nothing in the chain sees VDD. HOLD_SCALE multiplies the held
# diode's current, so that the held copies' current can be stepped on its own.
proc circuit::chain {sizes after {held {}} {hold 1.2} {hold_scale 1.0}} {
    check_held $held
    set stages 4
    foreach position $after {
        if {![string is integer -strict $position] || $position < 1 || $position >= $stages} {
            error "circuit: a subtraction after stage $position is not between stages"
        }
    }
    if {[llength [lsort -unique $after]] != [llength $after]} {
        error "circuit: two subtractions after one stage ($after)"
    }
    set lines {}
    lappend lines [stage rk_ptat_stage_study [require $sizes stage] [lsearch -all -inline -not $held followers]]
    lappend lines [divider rk_divider_study $sizes]
    lappend lines [subtract rk_subtract_study $sizes]
    lappend lines "* ideal core: one PNP unit and the stage bias, both as (T/300.15 K)^law"
    lappend lines "Bcore 0 e I = [require $sizes {pnp current}]*pwr((temper+273.15)/300.15, [require $sizes {pnp law}])"
    lappend lines "Xd1 0 0 e [model pnp_05v5]"
    lappend lines "Bbias bias 0 I = [require $sizes {bias current}]*pwr((temper+273.15)/300.15, [require $sizes {bias law}])"
    lappend lines [mos biasdiode bias bias vddbias vddbias [require $sizes {stage tail model}] \
        [length $sizes {stage tail w}] [length $sizes {stage tail l}]]
    lappend lines "Vbias vdd vddbias 0"
    set extra ""
    if {[llength $held]} {
        lappend lines "* held supply paths: [join $held {, }]"
        lappend lines "Vhold vddhold 0 $hold"
        lappend lines "Bbiashold biashold 0 I = $hold_scale*[require $sizes {bias current}]*pwr((temper+273.15)/300.15, [require $sizes {bias law}])"
        lappend lines [mos biasholddiode biashold biashold vddhold vddhold [require $sizes {stage tail model}] \
            [length $sizes {stage tail w}] [length $sizes {stage tail l}]]
        if {[llength [lsearch -all -inline -not $held followers]]} {
            set extra " vddhold biashold"
        }
    }
    lappend lines "* ideal averaging"
    lappend lines "Baverage vref 0 V = 0.5 * (v(e) + v(ptat))"
    lappend lines "Vaddsub [expr {"followers" in $held ? "vddhold" : "vdd"}] vddaddsub 0"
    lappend lines "Vdivider vref vrefdivider 0"
    lappend lines "Xdivider vrefdivider half 0 rk_divider_study"
    set input half
    for {set index 1} {$index <= $stages} {incr index} {
        lappend lines "Vstage$index vdd vddstage$index 0"
        lappend lines "Xstage$index vddstage$index 0 i$index o$index o$index bias$extra rk_ptat_stage_study"
        if {$index == 1} {
            lappend lines "Vinput half i1 0"
        }
        if {$index < $stages} {
            set next i[expr {$index + 1}]
            if {$index in $after} {
                lappend lines "Xsubtract$index vddaddsub o$index $next half 0 rk_subtract_study"
            } else {
                lappend lines "Vthrough$index o$index $next 0"
            }
        }
    }
    lappend lines "Vptat o$stages ptat 0"
    lappend lines [chain_nodeset $after]
    return [join $lines \n]
}

# In the kit's mode ngspice starts every point of a temperature sweep afresh (a three-device
# deck took seven Newton iterations a point against two with the mode unset), so a sweep from
# 125 degC carries no solution down to the cold points, where the closed chain's op can then
# fail or land on other states. An op that fails Newton, gmin and source stepping goes to a
# 2 ms transient from the deck's own sources with Gear integration. With the trapezoidal rule and
# 1 us steps, 1 ms left the bias line unsettled at ss and sf and longer runs stopped on too small
# a timestep; 2 and 20 ms with Gear gave the same sweeps to the last digit. A chain that
# oscillates (the Miller cap removed) never settles, so the shorter run also bounds its cost.
# Returns the options line and the control line that go ahead of the analyses.
proc circuit::op_recovery {} {
    return [list ".options method=gear" "optran 1 1 1 10u 2m 0"]
}

# Rough levels for the first Newton step. Without them the sweep's first point can fail
# plain gmin stepping and fall back on the transient op.
proc circuit::chain_nodeset {after} {
    set level 0.28
    set sets [list v(vref)=0.56 v(half)=0.28 v(e)=0.7 v(bias)=0.6]
    for {set index 1} {$index <= 4} {incr index} {
        set out [expr {$level + 0.17}]
        lappend sets v(xstage$index.s)=[format %.3f [expr {min($level + 0.5, 0.95)}]]
        lappend sets v(xstage$index.da)=0.4 v(xstage$index.db)=0.4 v(xstage$index.x)=0.2
        lappend sets v(o$index)=[format %.3f $out]
        set level [expr {$index in $after ? $out - 0.28 : $out}]
    }
    return ".nodeset [join $sets { }]"
}
