# The chain deck's sweep and what we take from it: Vref, offsets and every saturated device's margin

source [file join [file dirname [info script]] ngspice.tcl]
source [file join [file dirname [info script]] fit.tcl]
source [file join [file dirname [info script]] circuit.tcl]

namespace eval chain {
    variable boltzmann_over_q 8.617333262e-5
    variable stages 4
}

# The sweep's columns; with CASCODED, the drain of each subtract follower after the stages in AFTER
proc chain::vectors {{after {}} {cascoded 0}} {
    variable stages
    set names {v(vref) v(e) v(ptat) v(half) v(bias)}
    for {set index 1} {$index <= $stages} {incr index} {
        lappend names v(i$index) v(o$index)
        foreach node {s da db x} {
            lappend names v(xstage$index.$node)
        }
        lappend names i(vstage$index)
        if {$cascoded && $index in $after} {
            lappend names v(xsubtract$index.fd)
        }
    }
    lappend names i(vaddsub) i(vdivider) i(vbias)
    return $names
}

# Whether the sizes put a native cascode on each subtract follower
proc chain::cascoded {sizes} {
    return [dict exists $sizes addsub cascode]
}

# The sweep that chain::deck wrote to PATH for SIZES, every column checked
proc chain::read_sweep {path sizes} {
    return [sizing::table $path [concat temp-sweep \
        [vectors [dict get $sizes chain subtract_after] [cascoded $sizes]]]]
}

# A DC sweep of temperature of the chain at one corner and supply, from hot to cold. The cold
# divider carries picoamperes, so gmin and abstol stay well under them. HELD and HOLD_SCALE as
# in circuit::chain, for the supply study.
proc chain::deck {title sizes after kit corner vdd data {held {}} {hold_scale 1.0}} {
    lassign [circuit::op_recovery] options recovery
    set text [sizing::preamble $title $kit $corner]
    append text ".options gmin=1e-14 abstol=1e-15\n$options\n"
    append text "Vdd vdd 0 $vdd\n"
    append text [circuit::chain $sizes $after $held 1.2 $hold_scale] \n
    append text ".control\nset num_threads=1\nset wr_vecnames\nset wr_singlescale\n"
    append text "$recovery\ndc temp 125 -40 -5\n"
    append text "wrdata $data [join [vectors $after [cascoded $sizes]] { }]\n"
    append text ".endc\n.end\n"
    return $text
}

# Each saturated device's Vds less 3 kT/q, as a dict of device name to a list over the sweep.
# With CASCODED, each subtract follower's drain is the column v(xsubtractK.fd), and its native
# cascode has the rest up to VDD.
proc chain::margins {table vdd after {place amplifier} {cascoded 0}} {
    variable boltzmann_over_q
    variable stages
    set temps [dict get $table temp-sweep]
    set three_vt [lmap temp $temps {expr {3 * $boltzmann_over_q * ($temp + 273.15)}}]
    set result {}
    for {set index 1} {$index <= $stages} {incr index} {
        set s [dict get $table v(xstage$index.s)]
        set da [dict get $table v(xstage$index.da)]
        set db [dict get $table v(xstage$index.db)]
        set x [dict get $table v(xstage$index.x)]
        set out [dict get $table v(o$index)]
        dict set result stage$index.tail [lmap a $s v $three_vt {expr {$vdd - $a - $v}}]
        dict set result stage$index.pair_a [lmap a $s b $da v $three_vt {expr {$a - $b - $v}}]
        dict set result stage$index.pair_b [lmap a $s b $db v $three_vt {expr {$a - $b - $v}}]
        if {$place eq "amplifier"} {
            dict set result stage$index.mirror_out [lmap a $da v $three_vt {expr {$a - $v}}]
            dict set result stage$index.amplifier [lmap a $x v $three_vt {expr {$a - $v}}]
            dict set result stage$index.cascode [lmap a $out b $x v $three_vt {expr {$a - $b - $v}}]
        } else {
            dict set result stage$index.mirror_out [lmap a $x v $three_vt {expr {$a - $v}}]
            dict set result stage$index.cascode [lmap a $da b $x v $three_vt {expr {$a - $b - $v}}]
            dict set result stage$index.amplifier [lmap a $out v $three_vt {expr {$a - $v}}]
        }
        dict set result stage$index.load [lmap a $out v $three_vt {expr {$vdd - $a - $v}}]
        if {$index in $after} {
            set next [dict get $table v(i[expr {$index + 1}])]
            dict set result subtract$index.sink [lmap a $next v $three_vt {expr {$a - $v}}]
            if {$cascoded} {
                set fd [dict get $table v(xsubtract$index.fd)]
                dict set result subtract$index.follower [lmap a $next d $fd v $three_vt {expr {$d - $a - $v}}]
                dict set result subtract$index.cascode [lmap d $fd v $three_vt {expr {$vdd - $d - $v}}]
            } else {
                dict set result subtract$index.follower [lmap a $next v $three_vt {expr {$vdd - $a - $v}}]
            }
        }
    }
    return $result
}

# The least margin and where it is
proc chain::worst_margin {margins temps} {
    set worst {}
    dict for {device values} $margins {
        foreach value $values temp $temps {
            if {$worst eq "" || $value < [lindex $worst 0]} {
                set worst [list $value $device $temp]
            }
        }
    }
    return $worst
}

# The ideal bias must carry its law at every point, or the sweep is not to be trusted
proc chain::check_bias {table sizes} {
    set current [circuit::require $sizes {bias current}]
    set law [circuit::require $sizes {bias law}]
    foreach temp [dict get $table temp-sweep] drawn [dict get $table i(vbias)] {
        set want [expr {$current * pow(($temp + 273.15) / 300.15, $law)}]
        if {abs($drawn - $want) > 0.01 * $want} {
            error "chain: the bias draws [format %.4g $drawn] A at $temp degC, not its law's\
                [format %.4g $want] A, so the sweep is not sound"
        }
    }
}

# Every point must be the live chain with a settled divider: a transient op that landed on the
# dead state (Vref near 0.29 V) or left the cold divider charging is not a figure. With DIVIDER
# 0 (the add/subtract bodies at VSS, whose divider sits off half of Vref by design) only the
# dead state is checked.
proc chain::check_settled {table {divider 1}} {
    foreach temp [dict get $table temp-sweep] vref [dict get $table v(vref)] half [dict get $table v(half)] {
        if {$vref < 0.45} {
            error "chain: Vref is [format %.4f $vref] V at $temp degC, the chain's dead state"
        }
        if {$divider && abs($half - $vref / 2) > 0.002} {
            error "chain: the divider sits [format %.2f [expr {1000 * ($half - $vref / 2)}]] mV from half of\
                Vref at $temp degC, so the point is not settled"
        }
    }
}

proc chain::evaluate {table vdd after sizes} {
    variable stages
    check_bias $table $sizes
    check_settled $table [expr {![dict exists $sizes addsub body] || [dict get $sizes addsub body] eq "source"}]
    set temps [dict get $table temp-sweep]
    set vref [dict get $table v(vref)]
    set result [dict create \
        drift [fit::box_drift $temps $vref] \
        vref_27 [fit::at $temps $vref 27] \
        vref_m40 [fit::at $temps $vref -40] \
        vref_125 [fit::at $temps $vref 125]]
    for {set index 1} {$index <= $stages} {incr index} {
        set offset [lmap a [dict get $table v(o$index)] b [dict get $table v(i$index)] {expr {$a - $b}}]
        dict set result offset$index [fit::line $temps $offset]
        dict set result offset${index}_27 [fit::at $temps $offset 27]
    }
    set place [circuit::cascode_place [dict get $sizes stage]]
    lassign [worst_margin [margins $table $vdd $after $place [cascoded $sizes]] $temps] margin device temp
    dict set result margin $margin
    dict set result margin_device $device
    dict set result margin_temp $temp
    return $result
}
