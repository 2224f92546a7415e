# Sizing step: subthreshold slope factor n(T) of the stage's pair device

source [file join [file dirname [info script]] lib ngspice.tcl]
source [file join [file dirname [info script]] lib fit.tcl]

namespace eval sizing {
    variable slope_device {model pfet_01v8_lvt w 4 l 4 current 100e-9 exponent 2}
    # the two devices run at current x ratio and current / ratio
    variable slope_ratio 1.1
    variable slope_supply 1.2
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
}

proc sizing::check_device {device} {
    if {[catch {dict size $device}]} {
        error "slope_factor: the device is not a dict: $device"
    }
    set keys {model w l current exponent}
    foreach key [dict keys $device] {
        if {$key ni $keys} {
            error "slope_factor: unknown device key $key (keys are [join $keys {, }])"
        }
    }
    foreach key $keys {
        if {![dict exists $device $key]} {
            error "slope_factor: the device has no $key"
        }
    }
    if {![regexp {^[pn]fet_\w+$} [dict get $device model]]} {
        error "slope_factor: model [dict get $device model] is not a kit pfet_ or nfet_ device"
    }
    foreach key {w l current exponent} {
        set value [dict get $device $key]
        if {![regexp $figures::number $value] || ![figures::finite $value]} {
            error "slope_factor: device $key is not a number: \"$value\""
        }
    }
    foreach key {w l current} {
        if {[dict get $device $key] <= 0} {
            error "slope_factor: device $key must be above zero, got [dict get $device $key]"
        }
    }
}

proc sizing::slope_factor_deck {kit corner device} {
    variable slope_ratio
    variable slope_supply
    set model sky130_fd_pr__[dict get $device model]
    set size "w=[dict get $device w] l=[dict get $device l]"
    set law "[dict get $device current]*pwr((temper+273.15)/300.15, [dict get $device exponent])"
    set deck [preamble "slope factor of [dict get $device model], $corner" $kit $corner]

    # diode connected, body on source
    # each source's current is read through a zero-volt source in series with it
    if {[string match p* [dict get $device model]]} {
        append deck "Vdd vdd 0 $slope_supply\n"
        foreach {side scale} [list high "*$slope_ratio" low "/$slope_ratio"] {
            append deck "B$side $side 0 I = $law$scale\n"
            append deck "V$side vdd s$side 0\n"
            append deck "X$side $side $side s$side s$side $model $size\n"
        }
        set gate_high "$slope_supply - v(high)"
        set gate_low "$slope_supply - v(low)"
    } else {
        foreach {side scale} [list high "*$slope_ratio" low "/$slope_ratio"] {
            append deck "B$side 0 $side I = $law$scale\n"
            append deck "V$side s$side 0 0\n"
            append deck "X$side $side $side s$side s$side $model $size\n"
        }
        set gate_high "v(high)"
        set gate_low "v(low)"
    }

    append deck "\n.control\nset num_threads=1\nset wr_vecnames\nset wr_singlescale\n"
    append deck "dc temp -40 125 5\nlet vgs_high = $gate_high\nlet vgs_low = $gate_low\n"
    append deck "wrdata vgs_$corner.txt vgs_high vgs_low i(vhigh) i(vlow)\n.endc\n.end\n"
    return $deck
}

proc sizing::slope_factor_step {out kit corners {device {}}} {
    variable slope_device
    variable slope_ratio
    variable boltzmann
    variable charge
    if {![llength $device]} {
        set device $slope_device
    }
    check_device $device
    check_corners $kit $corners
    set folder [step_folder $out slope_factor]
    run_corners $folder slope_factor $corners [list apply {{kit device corner} {
        sizing::slope_factor_deck $kit $corner $device
    }} $kit $device]

    set result [dict create device $device]
    foreach corner $corners {
        set table [table [file join $folder vgs_$corner.txt] {temp-sweep vgs_high vgs_low i(vhigh) i(vlow)}]
        set temps [dict get $table temp-sweep]

        # both sources must follow the law at the right ratio, or n is read at another bias
        foreach side {high low} {
            set law [fit::exponent $temps [lmap i [dict get $table i(v$side)] {expr {abs($i)}}] -40 125]
            if {abs($law - [dict get $device exponent]) > 0.01} {
                error "slope_factor: at $corner the $side source follows T^[format %.3f $law],\
                    not T^[dict get $device exponent]"
            }
        }
        foreach high [dict get $table i(vhigh)] low [dict get $table i(vlow)] temp $temps {
            if {abs(abs($high / $low) / ($slope_ratio ** 2) - 1) > 1e-3} {
                error "slope_factor: at $corner, $temp °C the two currents are\
                    [format %.5g [expr {abs($high / $low)}]] apart, not $slope_ratio squared"
            }
        }
        set slopes {}
        foreach temp $temps high [dict get $table vgs_high] low [dict get $table vgs_low] {
            set thermal [expr {$boltzmann * ($temp + $fit::kelvin) / $charge}]
            lappend slopes [expr {($high - $low) / ($thermal * log($slope_ratio ** 2))}]
        }

        set csv [file join $folder slope_factor_$corner.csv]
        write_sweep $csv n $temps $slopes

        dict set result $corner [dict create \
            n_m40 [fit::at $temps $slopes -40] \
            n_27 [fit::at $temps $slopes 27] \
            n_125 [fit::at $temps $slopes 125]]
        dict set result csv $corner $csv
    }
    return [dict create result $result \
        section [slope_factor_section $result $out $kit $corners $device]]
}

proc sizing::slope_factor_section {result out kit corners device} {
    variable slope_ratio
    set rows {}
    foreach corner $corners {
        set figures [dict get $result $corner]
        lappend rows [format "| %s | %.3f | %.3f | %.3f |" $corner [dict get $figures n_m40] \
            [dict get $figures n_27] [dict get $figures n_125]]
    }
    dict with device {}
    set options "-model $model -w $w -l $l -current $current -exponent $exponent"
    set decks [join [lmap corner $corners {string cat `slope_factor_$corner`}] ", "]
    return [string cat "## Slope factor of the pair device\n\n" \
        "The stage's pair device ($model, W/L $w/$l um) is diode connected with its body on " \
        "its source, as in the pair's own well. It carries [format %g [expr {$current * 1e9}]] " \
        "nA at 27 °C, scaled as (T/300.15 K)^$exponent. Two copies run in one deck at that " \
        "current times and divided by $slope_ratio, and n(T) is their Vsg difference over " \
        "(kT/q) ln($slope_ratio²). This is the local slope factor at the bias, so it includes " \
        "any departure from weak inversion.\n\n" \
        "| corner | n at -40 °C | n at 27 °C | n at 125 °C |\n" \
        "|---|---|---|---|\n" \
        [join $rows \n] "\n\n" \
        "Made by `tclsh sizing/slope_factor.tcl -kit $kit -corners \"$corners\" -out $out " \
        "$options` with the decks $decks in `[file join $out slope_factor]`, whose sweeps " \
        "are the `slope_factor_CORNER.csv` files there. Not run: the sf and fs corners, " \
        "other currents and sizes, and the body at VDD.\n"]
}

# command line
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set defaults [dict create -kit $sizing::kit -corners {tt ss ff} -out build/sizing]
    dict for {key value} $sizing::slope_device {
        dict set defaults -$key $value
    }
    set options [sizing::options slope_factor $defaults $argv]
    set device {}
    foreach key [dict keys $sizing::slope_device] {
        dict set device $key [dict get $options -$key]
    }
    sizing::run_step {sizing::slope_factor_step [dict get $options -out] [dict get $options -kit] \
        [dict get $options -corners] $device}
}
