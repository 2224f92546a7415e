# Renkit rules: the kit's rule values, the devices the generators draw and the unit finger's geometry

namespace eval renkit {
    variable kit sky130A

    # Rule values in nm, named as in the SKY130 periodic table
    variable rule
    array set rule {
        difftap.3  270
        difftap.10 180
        difftap.11 130
        poly.2     210
        poly.8     130
        licon.1    170
        licon.5a    40
        licon.5c    60
        licon.8     50
        licon.8a    80
        licon.9    110
        licon.11    55
        licon.14   190
        li.1       170
        li.5        80
        li.6     56100
        ct.1       170
        ct.2       190
        m1.2       140
        m1.4        30
        m1.5        60
        via.1a     150
        via.4a      55
        via.5a      85
        m2.2       140
        via2.1a    200
        via2.4      40
        via2.4a     85
        m3.2       300
        m3.4        65
        psdm.5a    125
        nwell.5    400
        nwell.6   1030
    }

    # Devices the generators draw: Magic types, the ring around them, least L and W in nm
    variable devices
    array set devices {
        nfet_01v8     {magic nfet    diff ndiff contact ndc ring ptap lmin 150 wmin 420}
        nfet_01v8_lvt {magic nfetlvt diff ndiff contact ndc ring ptap lmin 150 wmin 420}
        pfet_01v8     {magic pfet    diff pdiff contact pdc ring ntap lmin 150 wmin 420}
        pfet_01v8_lvt {magic pfetlvt diff pdiff contact pdc ring ntap lmin 350 wmin 420}
        nfet_03v3_nvt {magic nnfet   diff mvndiff contact mvndc ring ptap lmin 500 wmin 420 thick 1}
    }
}

# Unit finger geometry (nm), shared by the planner and the drawing code

namespace eval renkit {
    # Gate edge to diffusion edge: contact space, contact, diffusion enclosure
    variable sd_extension [expr {$rule(licon.11) + $rule(licon.1) + $rule(licon.5a)}]

    # Magic draws a via as its cut grown by the lower metal's enclosure. A via's metal reaches
    # via_end further on one side, for the one-direction enclosures (via.5a, via2.4a).
    variable via1_size [expr {$rule(via.1a) + 2 * $rule(via.4a)}]
    variable via1_end [expr {$rule(via.5a) - $rule(via.4a)}]
    variable via2_size [expr {$rule(via2.1a) + 2 * $rule(via2.4)}]
    variable via2_end [expr {$rule(via2.4a) - $rule(via2.4)}]

    # met2 tracks as wide as a via2, met3 trunks as wide as a via2 cut in its met3 enclosure
    variable track_pitch [expr {$via2_size + $rule(m2.2)}]
    variable trunk_width [expr {$rule(via2.1a) + 2 * $rule(m3.4)}]
    variable trunk_pitch [expr {$trunk_width + $rule(m3.2)}]

    # met1 of a contact column ends m1.5 past its last mcon, which is licon.5c inside the diffusion
    variable column_reach [expr {$rule(m1.5) - $rule(licon.5c)}]

    # Gate contact above the diffusion: far enough for licon.14, for licon.9 to the select layer
    # around a p-diffusion, and for its met1 pad to clear the contact columns
    variable gate_rise [expr {max($rule(licon.14), $rule(licon.9) + $rule(psdm.5a),
        $column_reach + $rule(m1.2) + $rule(m1.4))}]

    # Tracks over a row keep this far inside the diffusion, so their vias land on the columns
    variable over_margin 100
    # Top of the gate's met1 pad over the diffusion, a square pad for met1 area
    variable pad_top [expr {$gate_rise - $rule(m1.4) + $rule(ct.1) + 2 * $rule(m1.5)}]
}

# Strap x centres of a unit, from its diffusion's left edge: source, drain, gate
proc renkit::strap_offsets {l} {
    variable sd_extension
    variable rule
    set offset [expr {$rule(licon.11) + $rule(licon.1) / 2}]
    return [list [expr {$sd_extension - $offset}] [expr {$sd_extension + $l + $offset}] \
        [expr {$sd_extension + ($l / 10) * 5}]]
}

proc renkit::unit_pitch_x {l} {
    variable sd_extension
    variable rule
    return [expr {2 * $sd_extension + $l + $rule(difftap.3)}]
}

# Row pitch without a channel: the unit up to its gate pad, then poly space to the next end cap
proc renkit::unit_pitch_y {w} {
    variable pad_top
    variable rule
    return [expr {$w + $pad_top + $rule(poly.2) + $rule(poly.8)}]
}

# Width of a tap ring's band: a contact with its diffusion enclosure on both sides
proc renkit::ring_band {} {
    variable rule
    return [expr {$rule(licon.1) + 2 * $rule(licon.5c)}]
}
