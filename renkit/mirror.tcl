# renkit::mirror: a 1:K current mirror of unit fingers, K = a / b, interdigitated in common centroid

namespace eval renkit {}

# The input side is b diode-connected units and the output side a units.
proc renkit::mirror_plan {arglist} {
    set options [renkit::args mirror {
        {name name}
        {device device}
        {w length}
        {l length}
        {a count}
        {b count}
        {kit kit sky130A}
        {dir path .}
    } $arglist]
    dict with options {}
    renkit::check_unit mirror $device $w $l
    renkit::check_thin mirror $device

    set output [lrepeat $a {OUT IN S B}]
    set input [lrepeat $b {IN IN S B}]
    set plan [dict create cell $name device $device w $w l $l dir $dir \
        ports {IN OUT S B} rail B symbol rk_mirror]
    return [renkit::place_units $plan [list $output $input]]
}

proc renkit::mirror {args} {
    renkit::draw_plan [renkit::mirror_plan $args]
}
