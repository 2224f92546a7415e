# renkit::triode_stack: a native nfet_03v3_nvt string in series with a pfet_01v8_lvt string, as a resistor

namespace eval renkit {
    variable rule
    array set rule {
        difftap.15b 370
        difftap.23  180
        hvi.5       700
    }

    # Magic makes the thick-oxide, native and LVTN layers of nfet_03v3_nvt when it writes GDS,
    # with HVI reaching hvi_grow past the MV diffusion, and widening an HVI narrower than
    # hvi_least_width to that width, half on each side
    variable hvi_grow 185
    variable hvi_least_width 840

    # The combined models take the native at these L only, in nm
    variable native_lmin 500
    variable native_lmax 908
}

# P - native string - M - pfet string - N. The native's body is the substrate (B), the pfet's
# well is tied to M.
proc renkit::triode_stack_plan {arglist} {
    variable native_lmin
    variable native_lmax
    set options [renkit::args triode_stack {
        {name name}
        {wn length}
        {ln length}
        {sn count}
        {wp length}
        {lp length}
        {sp count}
        {kit kit sky130A}
        {dir path .}
    } $arglist]
    dict with options {}
    if {$ln < $native_lmin || $ln > $native_lmax} {
        error "triode_stack: -ln = [renkit::um $ln] um is outside 0.5 to 0.908 um, the only L at which the\
            combined models take nfet_03v3_nvt; build a longer native from units in series with -sn"
    }
    renkit::check_unit triode_stack nfet_03v3_nvt $wn $ln
    renkit::check_unit triode_stack pfet_01v8_lvt $wp $lp

    set native [renkit::triode_units MN nfet_03v3_nvt $wn $ln $sn P NA M GN B]
    set pfet [renkit::triode_units MP pfet_01v8_lvt $wp $lp $sp M PA N GP M]
    return [dict create cell $name dir $dir wn $wn ln $ln sn $sn wp $wp lp $lp sp $sp \
        ports {P M N GN GP B} symbol rk_triode_stack instances [list $native $pfet] \
        summary "$sn nfet_03v3_nvt (W = [renkit::um $wn] um, L = [renkit::um $ln] um) from P to M,\
            then $sp pfet_01v8_lvt (W = [renkit::um $wp] um, L = [renkit::um $lp] um) from M to N in a well on M"]
}

# Schematic devices of a string of count units from the net first to the net last, in the order
# the current flows. For the native the first end is the drain, for the pfet the source.
proc renkit::triode_units {prefix device w l count first inner last gate body} {
    set units {}
    for {set unit 1} {$unit <= $count} {incr unit} {
        set from [expr {$unit == 1 ? $first : "$inner[expr {$unit - 1}]"}]
        set to [expr {$unit == $count ? $last : "$inner$unit"}]
        if {[string match n* $device]} {
            set nets [list D $from G $gate S $to B $body]
        } else {
            set nets [list D $to G $gate S $from B $body]
        }
        lappend units [list $prefix$unit sky130_fd_pr/$device.sym \
            "L=[renkit::um $l] W=[renkit::um $w] nf=1 mult=1 model=$device spiceprefix=X" $nets]
    }
    return $units
}

# How far the HVI that Magic writes reaches past a native diffusion of this extent, in nm on
# the 5 nm grid
proc renkit::hvi_reach {extent} {
    variable hvi_grow
    variable hvi_least_width
    set short [expr {$hvi_least_width - $extent - 2 * $hvi_grow}]
    if {$short <= 0} {
        return $hvi_grow
    }
    return [expr {$hvi_grow + ($short + 9) / 10 * 5}]
}

# Length of a string of count gates on one diffusion, with a contact column at each end only
proc renkit::triode_string_length {l count} {
    variable sd_extension
    variable rule
    return [expr {2 * $sd_extension + $count * $l + ($count - 1) * $rule(poly.2)}]
}

# Gates of a string, joined by a poly bar above the diffusion with one contact in its middle.
# Returns the contact's x centre.
proc renkit::triode_string {device x y w l count} {
    variable devices
    variable rule
    variable sd_extension
    variable gate_rise
    set kind $devices($device)
    set top [expr {$y + $w}]
    set length [renkit::triode_string_length $l $count]

    renkit::rect [dict get $kind diff] $x $y [expr {$x + $length}] $top
    set contact_bottom [expr {$top + $gate_rise}]
    set contact_top [expr {$contact_bottom + $rule(licon.1)}]
    set head_bottom [expr {$contact_bottom - $rule(licon.8a)}]
    for {set gate 0} {$gate < $count} {incr gate} {
        set left [expr {$x + $sd_extension + $gate * ($l + $rule(poly.2))}]
        renkit::rect [dict get $kind magic] $left $y [expr {$left + $l}] $top
        renkit::rect poly $left [expr {$y - $rule(poly.8)}] [expr {$left + $l}] $head_bottom
    }

    # Poly bar over every gate top, wide enough to hold the contact with licon.8 each side
    set first [expr {$x + $sd_extension}]
    set last [expr {$x + $length - $sd_extension}]
    set centre [expr {($first + $last) / 10 * 5}]
    set half_contact [expr {$rule(licon.1) / 2}]
    set half_head [expr {$half_contact + $rule(licon.8)}]
    renkit::rect poly [expr {min($first, $centre - $half_head)}] $head_bottom \
        [expr {max($last, $centre + $half_head)}] [expr {$contact_top + $rule(licon.8a)}]
    renkit::gate_contact $centre $top

    # Contact columns at both ends, with met1 over the diffusion
    lassign [renkit::strap_offsets $l] source
    foreach column [list [expr {$x + $source}] [expr {$x + $length - $source}]] {
        renkit::contact_column [dict get $kind contact] $column $y $top
        renkit::draw_strap diffusion $column [expr {$y + $w / 10 * 5}] $y $w low
    }
    return $centre
}

proc renkit::triode_stack {args} {
    variable rule
    variable pad_top
    variable via1_size
    variable via1_end
    set plan [renkit::triode_stack_plan $args]
    dict with plan {}

    # Native at the origin in a p-tap ring, the pfet to its right in an n-tap ring with its well.
    # The p-tap ring keeps difftap.15b from the native's diffusion and difftap.23 from the HVI that
    # Magic draws around it; the well keeps hvi.5 from that HVI. Each ring ends 150 nm above its
    # gate pad, which clears m1.2 to the pad and licon.14 to the contact.
    set native_length [renkit::triode_string_length $ln $sn]
    set pfet_length [renkit::triode_string_length $lp $sp]
    set reach_x [renkit::hvi_reach $native_length]
    set reach_y [renkit::hvi_reach $wn]
    set gap_x [expr {max($rule(difftap.15b), $reach_x + $rule(difftap.23))}]
    set gap_y [expr {max($rule(difftap.15b), $reach_y + $rule(difftap.23))}]
    set native_ring [list -$gap_x -$gap_y [expr {$native_length + $gap_x}] \
        [expr {$wn + max($pad_top + 150, $gap_y)}]]
    set well_edge [expr {$rule(difftap.3) + [renkit::ring_width ntap]}]
    set origin [expr {$native_length + max($reach_x + $rule(hvi.5),
        $gap_x + [renkit::ring_width ptap] + $rule(difftap.11)) + $well_edge}]
    set pfet_ring [list [expr {$origin - $rule(difftap.3)}] -$rule(difftap.3) \
        [expr {$origin + $pfet_length + $rule(difftap.3)}] [expr {$wp + $pad_top + 150}]]
    lassign [renkit::strap_offsets $ln] column
    set native_drain $column
    set native_source [expr {$native_length - $column}]
    lassign [renkit::strap_offsets $lp] column
    set pfet_source [expr {$origin + $column}]
    set pfet_drain [expr {$origin + $pfet_length - $column}]

    # M runs on met2 over both rings at the height of the narrower diffusion's middle
    set half_via [expr {$via1_size / 2}]
    set track [expr {min($wn, $wp) / 10 * 5}]

    load $cell -silent
    select top cell
    erase
    box values 0 0 0 0

    set native_gate [renkit::triode_string nfet_03v3_nvt 0 0 $wn $ln $sn]
    set pfet_gate [renkit::triode_string pfet_01v8_lvt $origin 0 $wp $lp $sp]
    renkit::ring_draw ptap {*}$native_ring
    renkit::ring_draw ntap {*}$pfet_ring

    # M: the native's source column, the pfet's source column and the n-tap ring
    foreach x [list $native_source $pfet_source] {
        renkit::rect via1 [expr {$x - $half_via}] [expr {$track - $half_via}] [expr {$x + $half_via}] [expr {$track + $half_via}]
    }
    set reach [expr {$half_via + $via1_end}]
    renkit::rect m2 [expr {$native_source - $reach}] [expr {$track - $half_via}] \
        [expr {$pfet_source + $reach}] [expr {$track + $half_via}]
    set band_middle [expr {[lindex $pfet_ring 0] - [renkit::ring_band] / 10 * 5}]
    renkit::rect m1 $band_middle [expr {$track - $half_via}] $pfet_source [expr {$track + $half_via}]

    # Ports in symbol order
    renkit::label_port P m1 {*}[renkit::column_box $native_drain $wn] 1
    renkit::label_port M m2 [expr {$native_source - $reach}] [expr {$track - $half_via}] \
        [expr {$pfet_source + $reach}] [expr {$track + $half_via}] 2
    renkit::label_port N m1 {*}[renkit::column_box $pfet_drain $wp] 3
    renkit::label_port GN m1 {*}[renkit::gate_pad_box $native_gate $wn] 4
    renkit::label_port GP m1 {*}[renkit::gate_pad_box $pfet_gate $wp] 5
    renkit::label_port B m1 {*}[renkit::ring_label_box $native_ring] 6

    select top cell
    set path [file join $dir $cell.mag]
    save $path
    return $path
}
