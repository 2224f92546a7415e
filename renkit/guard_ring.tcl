# renkit::guard_ring: closed tap rings, alone as a cell or around another generator's devices

namespace eval renkit {
    # Ring kinds: tap diffusion, its contact, and the well drawn over the ring and its inside
    variable rings
    array set rings {
        ptap {tap psd contact psc well {}}
        ntap {tap nsd contact nsc well nwell}
    }
}

# One band of tap around the box: diffusion with a contact row, li and met1 on top
proc renkit::ring_band_draw {tap contact left bottom right top} {
    variable rule
    set band [renkit::ring_band]
    set inset $rule(licon.5c)
    set outer_left [expr {$left - $band}]
    set outer_bottom [expr {$bottom - $band}]
    set outer_right [expr {$right + $band}]
    set outer_top [expr {$top + $band}]
    set sides [list \
        [list $outer_left $outer_bottom $left $outer_top] \
        [list $right $outer_bottom $outer_right $outer_top] \
        [list $outer_left $outer_bottom $outer_right $bottom] \
        [list $outer_left $top $outer_right $outer_top]]
    set li_inset [expr {($band - $rule(li.1)) / 2 - 5}]
    set m1_inset [expr {$inset - $rule(m1.4)}]
    foreach side $sides {
        lassign $side x1 y1 x2 y2
        renkit::rect $tap $x1 $y1 $x2 $y2
        renkit::rect li [expr {$x1 + $li_inset}] [expr {$y1 + $li_inset}] [expr {$x2 - $li_inset}] [expr {$y2 - $li_inset}]
        renkit::rect m1 [expr {$x1 + $m1_inset}] [expr {$y1 + $m1_inset}] [expr {$x2 - $m1_inset}] [expr {$y2 - $m1_inset}]
    }

    # Contacts stop short of the corners, so li and met1 enclose each contact row's ends and the
    # cuts of two sides keep mcon spacing (the wider of licon.2 and ct.2) across the corner
    set end [expr {$band + $inset + $rule(ct.2)}]
    foreach box [list \
        [list [expr {$outer_left + $inset}] [expr {$outer_bottom + $end}] [expr {$left - $inset}] [expr {$outer_top - $end}]] \
        [list [expr {$right + $inset}] [expr {$outer_bottom + $end}] [expr {$outer_right - $inset}] [expr {$outer_top - $end}]] \
        [list [expr {$outer_left + $end}] [expr {$outer_bottom + $inset}] [expr {$outer_right - $end}] [expr {$bottom - $inset}]] \
        [list [expr {$outer_left + $end}] [expr {$top + $inset}] [expr {$outer_right - $end}] [expr {$outer_top - $inset}]]] {
        renkit::rect $contact {*}$box
        renkit::rect mcon {*}$box
    }
    return [list $outer_left $outer_bottom $outer_right $outer_top]
}

# Outward distance from a ring's inner edge to its outermost drawn layer, in nm
proc renkit::ring_width {kind} {
    variable rule
    set band [renkit::ring_band]
    switch -- $kind {
        ptap {return $band}
        ntap {return [expr {$band + $rule(difftap.10)}]}
        dnw {return [expr {$band + $rule(difftap.11) + $rule(nwell.6) + $rule(nwell.5)}]}
    }
    error "renkit: unknown ring kind \"$kind\" (known: ptap, ntap, dnw)"
}

# A closed ring whose inner edge is the box. Returns a list of the tap bands' inner boxes, inside
# first: one for ptap and ntap, two for dnw (the isolated p-well's tap, then the n-well's).
#
# A dnw ring is a deep n-well under the box and a p-tap band around it, closed by an n-well ring
# over the deep n-well's edge (0.4 um outside it, 1.03 um inside) with its own n-tap band. The
# p-well inside is isolated from the substrate, so its tap is a net of its own.
proc renkit::ring_draw {kind left bottom right top} {
    variable rule
    variable rings
    if {$kind eq "dnw"} {
        set inner [renkit::ring_band_draw psd psc $left $bottom $right $top]
        set well_in [expr {[renkit::ring_band] + $rule(difftap.11)}]
        set dnw_edge [expr {$well_in + $rule(nwell.6)}]
        set well_out [expr {$dnw_edge + $rule(nwell.5)}]
        renkit::rect dnwell [expr {$left - $dnw_edge}] [expr {$bottom - $dnw_edge}] \
            [expr {$right + $dnw_edge}] [expr {$top + $dnw_edge}]

        # n-well ring as four sides, with the n-tap band in its middle
        set sides [list \
            [list [expr {$left - $well_out}] [expr {$bottom - $well_out}] [expr {$left - $well_in}] [expr {$top + $well_out}]] \
            [list [expr {$right + $well_in}] [expr {$bottom - $well_out}] [expr {$right + $well_out}] [expr {$top + $well_out}]] \
            [list [expr {$left - $well_out}] [expr {$bottom - $well_out}] [expr {$right + $well_out}] [expr {$bottom - $well_in}]] \
            [list [expr {$left - $well_out}] [expr {$top + $well_in}] [expr {$right + $well_out}] [expr {$top + $well_out}]]]
        foreach side $sides {
            renkit::rect nwell {*}$side
        }
        set tap_in [expr {(($well_in + $well_out - [renkit::ring_band]) / 10) * 5}]
        set outer [list [expr {$left - $tap_in}] [expr {$bottom - $tap_in}] [expr {$right + $tap_in}] [expr {$top + $tap_in}]]
        renkit::ring_band_draw nsd nsc {*}$outer
        return [list [list $left $bottom $right $top] $outer]
    }
    if {![info exists rings($kind)]} {
        error "renkit: unknown ring kind \"$kind\" (known: ptap, ntap, dnw)"
    }
    set spec $rings($kind)
    set outer [renkit::ring_band_draw [dict get $spec tap] [dict get $spec contact] $left $bottom $right $top]
    if {[dict get $spec well] ne ""} {
        set margin $rule(difftap.10)
        lassign $outer x1 y1 x2 y2
        renkit::rect [dict get $spec well] [expr {$x1 - $margin}] [expr {$y1 - $margin}] \
            [expr {$x2 + $margin}] [expr {$y2 + $margin}]
    }
    return [list [list $left $bottom $right $top]]
}

# The met1 of a band's left side, for a port label
proc renkit::ring_label_box {inner} {
    variable rule
    lassign $inner left bottom right top
    set metal [expr {$rule(licon.5c) - $rule(m1.4)}]
    return [list [expr {$left - [renkit::ring_band] + $metal}] $bottom [expr {$left - $metal}] $top]
}

# A ring cell: one unit finger of the device inside a closed ring, so that LVS sees the ring as
# the device's body. The ports are D G S and the ring's nets: B for a ptap or ntap ring, PW (the
# isolated p-well) and NW for a dnw ring. An nfet goes in a ptap or dnw ring, a pfet in an ntap ring.
proc renkit::guard_ring_plan {arglist} {
    variable devices
    set options [renkit::args guard_ring {
        {name name}
        {kind ring}
        {device device}
        {w length}
        {l length}
        {kit kit sky130A}
        {dir path .}
    } $arglist]
    dict with options {}
    renkit::check_unit guard_ring $device $w $l
    renkit::check_thin guard_ring $device
    set home [dict get $devices($device) ring]
    if {!($kind eq $home || ($kind eq "dnw" && $home eq "ptap"))} {
        error "guard_ring: a $device does not go in a $kind ring"
    }
    set body [expr {$kind eq "dnw" ? "PW" : "B"}]
    set ports [expr {$kind eq "dnw" ? {D G S PW NW} : {D G S B}}]
    set attributes "L=[renkit::um $l] W=[renkit::um $w] nf=1 mult=1 model=$device spiceprefix=X"
    set instance [list M0 sky130_fd_pr/$device.sym $attributes [list D D G G S S B $body]]
    return [dict create cell $name dir $dir kind $kind device $device w $w l $l \
        ports $ports symbol rk_ring_$kind instances [list [list $instance]] \
        summary "one $device (W = [renkit::um $w] um, L = [renkit::um $l] um) in a $kind ring"]
}

proc renkit::guard_ring {args} {
    variable rule
    variable sd_extension
    variable pad_top
    set plan [renkit::guard_ring_plan $args]
    dict with plan {}
    load $cell -silent
    select top cell
    erase

    # The unit with met1 on its contact columns, and the ring a diffusion space away
    renkit::draw_unit $device 0 0 $w $l
    lassign [renkit::strap_offsets $l] source drain gate
    foreach x [list $source $drain] {
        renkit::draw_strap diffusion $x [expr {$w / 10 * 5}] 0 $w low
    }
    set space $rule(difftap.3)
    set inner [list -$space -$space [expr {2 * $sd_extension + $l + $space}] [expr {$w + $pad_top + 150}]]
    set bands [renkit::ring_draw $kind {*}$inner]

    # Ports: the device's on its met1, then the rings' nets on their left bands
    renkit::label_port S m1 {*}[renkit::column_box $source $w] 3
    renkit::label_port D m1 {*}[renkit::column_box $drain $w] 1
    renkit::label_port G m1 {*}[renkit::gate_pad_box $gate $w] 2
    set index 4
    foreach port [lrange $ports 3 end] band $bands {
        renkit::label_port $port m1 {*}[renkit::ring_label_box $band] $index
        incr index
    }
    select top cell
    set path [file join $dir $cell.mag]
    save $path
    return $path
}
