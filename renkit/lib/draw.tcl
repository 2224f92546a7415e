# Renkit drawing in Magic: boxes, port labels, the unit finger and its straps. Coordinates are nm
# on Magic's 5 nm internal grid.

proc renkit::rect {layer x1 y1 x2 y2} {
    foreach value [list $x1 $y1 $x2 $y2] {
        if {$value % 5} {
            error "renkit: internal error, $value nm is off the 5 nm grid ($layer)"
        }
    }
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "renkit: internal error, empty $layer box $x1 $y1 $x2 $y2"
    }
    box values [expr {$x1 / 5}] [expr {$y1 / 5}] [expr {$x2 / 5}] [expr {$y2 / 5}]
    paint $layer
}

proc renkit::label_port {name layer x1 y1 x2 y2 index} {
    box values [expr {$x1 / 5}] [expr {$y1 / 5}] [expr {$x2 / 5}] [expr {$y2 / 5}]
    label $name c $layer
    port make $index
}

# One unit finger with its lower left diffusion corner at (x, y): the gate's contact and met1
# pad above the diffusion, a contact column with li and mcon on each side
proc renkit::draw_unit {device x y w l} {
    variable devices
    variable rule
    variable sd_extension
    variable gate_rise
    set kind $devices($device)
    set sd $sd_extension
    set top [expr {$y + $w}]

    renkit::rect [dict get $kind diff] $x $y [expr {$x + 2 * $sd + $l}] $top
    renkit::rect [dict get $kind magic] [expr {$x + $sd}] $y [expr {$x + $sd + $l}] $top

    # Gate contact, with a poly head where L is under the contact's width plus its enclosure.
    # The head reaches licon.8a below the contact as well as above, because a narrow gate
    # under it gives no enclosure there.
    lassign [renkit::strap_offsets $l] source drain gate
    set gate [expr {$x + $gate}]
    set contact_bottom [expr {$top + $gate_rise}]
    set contact_top [expr {$contact_bottom + $rule(licon.1)}]
    set half_head [expr {max($rule(licon.1) / 2 + $rule(licon.8), ($l / 10) * 5)}]
    set head_bottom [expr {$contact_bottom - $rule(licon.8a)}]
    renkit::rect poly [expr {$x + $sd}] [expr {$y - $rule(poly.8)}] [expr {$x + $sd + $l}] $head_bottom
    renkit::rect poly [expr {$gate - $half_head}] $head_bottom [expr {$gate + $half_head}] [expr {$contact_top + $rule(licon.8a)}]
    renkit::gate_contact $gate $top

    # Source and drain contact columns
    foreach centre [list [expr {$x + $source}] [expr {$x + $drain}]] {
        renkit::contact_column [dict get $kind contact] $centre $y $top
    }
}

# A gate's poly contact at x above a diffusion whose top is at top, with its li and met1 pad.
# The poly under it is the caller's.
proc renkit::gate_contact {x top} {
    variable rule
    variable gate_rise
    variable pad_top
    set contact_bottom [expr {$top + $gate_rise}]
    set contact_top [expr {$contact_bottom + $rule(licon.1)}]
    set half_contact [expr {$rule(licon.1) / 2}]
    renkit::rect pc [expr {$x - $half_contact}] $contact_bottom [expr {$x + $half_contact}] $contact_top
    set half_li [expr {$half_contact + $rule(li.5)}]
    # li pad tall enough for li.6, rounded up to the 5 nm grid
    set li_height [expr {max($rule(licon.1), (($rule(li.6) + 10 * $half_li - 1) / (10 * $half_li)) * 5)}]
    renkit::rect li [expr {$x - $half_li}] $contact_bottom [expr {$x + $half_li}] [expr {$contact_bottom + $li_height}]
    renkit::rect mcon [expr {$x - $half_contact}] $contact_bottom [expr {$x + $half_contact}] $contact_top
    set half_pad [expr {$half_contact + $rule(m1.5)}]
    renkit::rect m1 [expr {$x - $half_pad}] [expr {$contact_bottom - $rule(m1.4)}] [expr {$x + $half_pad}] [expr {$top + $pad_top}]
}

# A source or drain contact column at x over a diffusion from y to top, with li and mcon
proc renkit::contact_column {contact x y top} {
    variable rule
    set left [expr {$x - $rule(licon.1) / 2}]
    set right [expr {$x + $rule(licon.1) / 2}]
    renkit::rect $contact $left [expr {$y + $rule(licon.5c)}] $right [expr {$top - $rule(licon.5c)}]
    renkit::rect li $left [expr {$y + $rule(licon.5c) - $rule(li.5)}] $right [expr {$top - $rule(licon.5c) + $rule(li.5)}]
    renkit::rect mcon $left [expr {$y + $rule(licon.5c)}] $right [expr {$top - $rule(licon.5c)}]
}

# The met1 strap from a terminal at x to its track. Source and drain columns cover the contact
# rows and reach down, gate straps start at the gate pad and reach down over the channel, or up
# for a track above the row.
proc renkit::draw_strap {kind x centre y0 w side} {
    variable rule
    variable gate_rise
    variable pad_top
    variable via1_size
    variable via1_end
    variable column_reach
    set half [expr {$via1_size / 2}]
    set reach [expr {$half + $via1_end}]
    set pad [expr {$y0 + $w + $gate_rise - $rule(m1.4)}]
    set column $column_reach
    if {$side eq "high"} {
        renkit::rect m1 [expr {$x - $half}] $pad [expr {$x + $half}] [expr {$centre + $reach}]
    } elseif {$kind eq "gate"} {
        renkit::rect m1 [expr {$x - $half}] [expr {$centre - $reach}] [expr {$x + $half}] [expr {$y0 + $w + $pad_top}]
    } else {
        renkit::rect m1 [expr {$x - $half}] [expr {min($centre - $reach, $y0 - $column)}] \
            [expr {$x + $half}] [expr {max($centre + $reach, $y0 + $w + $column)}]
    }
}

# Label boxes on a unit at the origin: the met1 over a contact column at x, and the gate's pad
proc renkit::column_box {x w} {
    variable via1_size
    set half [expr {$via1_size / 2}]
    return [list [expr {$x - $half}] 0 [expr {$x + $half}] $w]
}

proc renkit::gate_pad_box {x w} {
    variable rule
    variable gate_rise
    variable pad_top
    set half [expr {$rule(licon.1) / 2 + $rule(m1.5)}]
    return [list [expr {$x - $half}] [expr {$w + $gate_rise - $rule(m1.4)}] [expr {$x + $half}] [expr {$w + $pad_top}]]
}
