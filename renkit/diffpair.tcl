# renkit::diffpair: a 1:N pair of matched unit fingers in common centroid

namespace eval renkit {}

# Side A is ma strings of sa units in series, side B is mb strings of sb units, so
# N = (mb / ma) (sa / sb). Both sides share the source S and the body B.
proc renkit::diffpair_plan {arglist} {
    set options [renkit::args diffpair {
        {name name}
        {device device}
        {w length}
        {l length}
        {ma count}
        {sa count}
        {mb count}
        {sb count}
        {kit kit sky130A}
        {dir path .}
    } $arglist]
    dict with options {}
    renkit::check_unit diffpair $device $w $l
    if {$device ne "pfet_01v8_lvt"} {
        error "diffpair: draws pfet_01v8_lvt pairs only, got $device"
    }

    set sides {}
    foreach side {A B} strings [list $ma $mb] series [list $sa $sb] {
        set group {}
        set prefix [string tolower $side]
        for {set string 0} {$string < $strings} {incr string} {
            for {set unit 0} {$unit < $series} {incr unit} {
                set source [expr {$unit == 0 ? "S" : "${prefix}${string}_$unit"}]
                set drain [expr {$unit == $series - 1 ? "D$side" : "${prefix}${string}_[expr {$unit + 1}]"}]
                lappend group [list $drain G$side $source B]
            }
        }
        lappend sides $group
    }
    set plan [dict create cell $name device $device w $w l $l dir $dir \
        ports {GA GB DA DB S B} rail B symbol rk_diffpair]
    return [renkit::place_units $plan $sides]
}

proc renkit::diffpair {args} {
    renkit::draw_plan [renkit::diffpair_plan $args]
}
