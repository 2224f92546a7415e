# Cells of the primitive library, as listed in signoff/renkit.toml
set renkit_cells {
    rk_pair_n40     {diffpair -device pfet_01v8_lvt -w 2 -l 2 -ma 1 -sa 5 -mb 8 -sb 1}
    rk_pair_n8      {diffpair -device pfet_01v8_lvt -w 2 -l 2 -ma 1 -sa 1 -mb 8 -sb 1}
    rk_mirror_k9_5  {mirror -device nfet_01v8_lvt -w 2 -l 1 -a 9 -b 5}
    rk_mirror_k2    {mirror -device pfet_01v8 -w 2 -l 1 -a 2 -b 1}
    rk_mirror_k4_short {mirror -device nfet_01v8 -w 0.42 -l 0.15 -a 4 -b 1}
    rk_pair_n8_narrow  {diffpair -device pfet_01v8_lvt -w 0.42 -l 0.35 -ma 1 -sa 1 -mb 8 -sb 1}
    rk_pnp_1x8      {pnp_array -emitter 3.4 -d1 1 -d2 8}
    rk_pnp_1x8_small {pnp_array -emitter 0.68 -d1 1 -d2 8}
    rk_triode_50k   {triode_stack -wn 0.6 -ln 0.55 -sn 2 -wp 1.2 -lp 0.35 -sp 1}
    rk_triode_200k  {triode_stack -wn 0.42 -ln 0.55 -sn 3 -wp 0.42 -lp 0.35 -sp 2}
    rk_mim_0p5      {mimcap -c 0.5 -aspect 1}
    rk_mim_1p0      {mimcap -c 1.0 -aspect 1}
    rk_ring_ptap    {guard_ring -kind ptap -device nfet_01v8_lvt -w 2 -l 1}
    rk_ring_ntap    {guard_ring -kind ntap -device pfet_01v8_lvt -w 2 -l 1}
    rk_ring_dnw     {guard_ring -kind dnw -device nfet_01v8_lvt -w 2 -l 1}
}

# The PTAT stage's pair, mirror and Miller cap, at the sizes of the sizing study. A value
# given as two words is looked up under the stage in sizing/sizes.tcl.
apply {{path} {
    upvar 1 renkit_cells renkit_cells
    if {![file readable $path]} {
        error "renkit/cells.tcl: the stage sizes $path are missing or unreadable"
    }
    if {[catch {source $path} message]} {
        error "renkit/cells.tcl: cannot read the stage sizes $path: $message"
    }
    foreach {cell spec} {
        rk_stage_pair   {diffpair -device {pair model} -w {pair w} -l {pair l} -ma {pair ma} -sa {pair sa} -mb {pair mb} -sb {pair sb}}
        rk_stage_mirror {mirror -device {mirror model} -w {mirror w} -l {mirror l} -a {mirror a} -b {mirror b}}
        rk_stage_miller {mimcap -c {miller c} -unit {miller unit} -aspect 1}
        rk_stage_mirror_cap {mimcap -c {mirror_cap c} -unit {mirror_cap unit} -aspect 1}
    } {
        set arguments [lindex $spec 0]
        foreach {option value} [lrange $spec 1 end] {
            if {[llength $value] == 2} {
                set key $value
                if {![info exists sizes] || [catch {dict get $sizes stage {*}$key} value]} {
                    error "renkit/cells.tcl: the stage sizes $path give no stage [join $key .] for $cell"
                }
            }
            lappend arguments $option $value
        }
        dict set renkit_cells $cell $arguments
    }
}} [file normalize [file join [file dirname [info script]] .. sizing sizes.tcl]]
