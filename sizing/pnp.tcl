# Sizing step: VEB(T) of one kit PNP unit at the core's bias currents

source [file join [file dirname [info script]] lib ngspice.tcl]
source [file join [file dirname [info script]] lib fit.tcl]

namespace eval sizing {
    variable pnp_device sky130_fd_pr__pnp_05v5_W3p40L3p40
    # label, current at 27 degC, exponent x of (T/300.15 K)^x
    variable pnp_currents {
        200n    200e-9 0
        400n    400e-9 0
        800n    800e-9 0
        400n_t1 400e-9 1
        400n_t2 400e-9 2
    }
}

proc sizing::pnp_deck {kit corner} {
    variable pnp_device
    variable pnp_currents
    set deck [preamble "kit PNP VEB against temperature, $corner" $kit $corner]
    set vectors {}
    foreach {label current exponent} $pnp_currents {
        append deck "B$label 0 m$label I = $current*pwr((temper+273.15)/300.15, $exponent)\n"
        append deck "V$label m$label e$label 0\n"
        append deck "X$label 0 0 e$label $pnp_device\n"
        lappend vectors v(e$label) i(v$label)
    }
    append deck "\n.control\nset num_threads=1\nset wr_vecnames\nset wr_singlescale\n"
    append deck "dc temp -40 125 5\nwrdata veb_$corner.txt [join $vectors]\n.endc\n.end\n"
    return $deck
}

proc sizing::pnp_step {out kit corners} {
    variable pnp_currents
    check_corners $kit $corners
    set folder [step_folder $out pnp]
    run_corners $folder pnp $corners [list pnp_deck $kit]

    set result {}
    foreach corner $corners {
        set names {temp-sweep}
        foreach {label current exponent} $pnp_currents {
            lappend names v(e$label) i(v$label)
        }
        set table [table [file join $folder veb_$corner.txt] $names]
        set temps [dict get $table temp-sweep]
        foreach {label current exponent} $pnp_currents {
            set veb [dict get $table v(e$label)]

            # the source must follow its law, or every figure below is for another bias
            set law [fit::exponent $temps [dict get $table i(v$label)] -40 125]
            if {abs($law - $exponent) > 0.01} {
                error "pnp: at $corner the $label source follows T^[format %.3f $law], not\
                    T^$exponent"
            }

            set csv [file join $folder veb_${corner}_$label.csv]
            write_sweep $csv veb_v $temps $veb

            set line [fit::line $temps $veb]
            dict set result $corner $label [dict create \
                veb_m40 [fit::at $temps $veb -40] \
                veb_27 [fit::at $temps $veb 27] \
                veb_125 [fit::at $temps $veb 125] \
                slope_27_mv_per_k [expr {1e3 * [dict get $line slope_27]}] \
                slope_mv_per_k [expr {1e3 * [dict get $line slope]}] \
                bow_mv [expr {1e3 * [dict get $line bow]}]]
            dict set result csv $corner $label $csv
        }
    }
    return [dict create result $result section [pnp_section $result $out $kit $corners]]
}

proc sizing::pnp_section {result out kit corners} {
    variable pnp_device
    variable pnp_currents
    set rows {}
    foreach corner $corners {
        foreach {label current exponent} $pnp_currents {
            set figures [dict get $result $corner $label]
            set bias [format "%.0f nA" [expr {$current * 1e9}]]
            if {$exponent != 0} {
                append bias " x (T/300.15 K)^$exponent"
            }
            set values [lmap key {veb_m40 veb_27 veb_125 slope_27_mv_per_k slope_mv_per_k bow_mv} {
                dict get $figures $key
            }]
            lappend rows [format "| %s | %s | %.4f | %.4f | %.4f | %.3f | %.3f | %.2f |" \
                $corner $bias {*}$values]
        }
    }
    set decks [join [lmap corner $corners {string cat `pnp_$corner`}] ", "]
    return [string cat "## Kit PNP\n\n" \
        "One `$pnp_device` unit is diode connected (collector and base at VSS) and fed from an " \
        "ideal current source, with the temperature swept from -40 to 125 °C in 5 K steps. " \
        "The core is planned at about 400 nA at 27 °C, so 200 and 800 nA bracket it, and the " \
        "two scaled rows follow the bias laws the chain study will use. The slope at 27 °C " \
        "comes from a quadratic through the points within 12.5 K, and the bow is the largest " \
        "signed distance of VEB from the straight line through its two ends.\n\n" \
        "| corner | emitter current | VEB at -40 °C (V) | VEB at 27 °C (V) | VEB at 125 °C (V) |" \
        " slope at 27 °C (mV/K) | end-to-end slope (mV/K) | bow (mV) |\n" \
        "|---|---|---|---|---|---|---|---|\n" \
        [join $rows \n] "\n\n" \
        "Made by `tclsh sizing/pnp.tcl -kit $kit -corners \"$corners\" -out $out` with the " \
        "decks $decks in `[file join $out pnp]`, whose sweeps are the " \
        "`veb_CORNER_LABEL.csv` files there. Not run: the sf and fs corners, the 0.68 um " \
        "emitter, the eight-unit D2, mismatch and the real core mirror.\n"]
}

# command line
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set options [sizing::options pnp [dict create -kit $sizing::kit -corners {tt ss ff} \
        -out build/sizing] $argv]
    sizing::run_step {sizing::pnp_step [dict get $options -out] [dict get $options -kit] \
        [dict get $options -corners]}
}
