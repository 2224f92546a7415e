# The chain benches' decks, the sizing's stage loop screen and the nulling element

source sizing/chain.tcl

proc stage_loop_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc stage_loop_sizes {} {
    source sizing/sizes.tcl
    return $sizes
}

# Files of a two-pole response A0 / ((1 + jf/100) (1 + jf/P2)). The current run's load side
# takes a millionth of the injected current, so Middlebrook's combination is Tv within 1e-6.
proc stage_loop_write {dir stem p2} {
    set vhandle [open [file join $dir ${stem}_v.txt] w]
    set ihandle [open [file join $dir ${stem}_i.txt] w]
    for {set i 0} {$i <= 200} {incr i} {
        set f [expr {10.0 ** (-1.0 + $i / 20.0)}]
        set a [expr {$f / 100.0}]
        set b [expr {$f / $p2}]
        set re [expr {1.0 - $a * $b}]
        set im [expr {$a + $b}]
        set norm [expr {($re * $re + $im * $im) / 3000.0}]
        puts $vhandle [format "%.12e %.12e %.12e 1.0 0.0" $f [expr {-$re / $norm}] [expr {$im / $norm}]]
        puts $ihandle [format "%.12e 1.0 0.0 1e-6 0.0" $f]
    }
    close $vhandle
    close $ihandle
}

proc stage_loop_entry {name drift} {
    return [dict create name $name worst_drift $drift sizes {}]
}

proc stage_loop_margins {values} {
    set result {}
    foreach {name pm} $values {
        dict set result $name pm [list $pm tt 1.1 -40 1]
    }
    return $result
}

# decks

test "decks: the committed bench decks equal the ones written from sizing/sizes.tcl" {
    set dir [scratch stage_loop_decks]
    exec tclsh benches/rk_blocks/write_decks.tcl $dir
    foreach name {stage_loop stage_step chain_step chain_loop chain_line chain_psrr
            chain_step_laid chain_loop_laid} {
        set built [stage_loop_text [file join $dir $name.spice]]
        set committed [stage_loop_text benches/rk_blocks/$name.spice]
        expect_equal [expr {$built eq $committed}] 1 "$name.spice"
    }
}

test "decks: every stage under test has its probe, and the probes start at zero" {
    set text [join [decks::stage_loop rk_ptat_stage [stage_loop_sizes]] \n]
    for {set index 1} {$index <= 4} {incr index} {
        foreach line [list "Vz$index tfb$index tout$index dc 0 ac 0" "Iz$index 0 tfb$index dc 0 ac 0" \
                "Xdut$index vdd 0 tin$index tfl$index tout$index tbias rk_ptat_stage"] {
            if {[string first $line $text] < 0} {error "no line \"$line\""}
        }
    }
}

test "decks: stage 3 sits at the second follower's output and stage 4 at stage 3's output" {
    set text [join [decks::stage_loop rk_ptat_stage [stage_loop_sizes]] \n]
    foreach line {"Ein3 tin3 0 i3 0 1" "Ein4 tin4 0 o3 0 1" "Ein1 tin1 0 half 0 1"} {
        if {[string first $line $text] < 0} {error "no line \"$line\""}
    }
}

test "decks: each laid twin places the exported stage's lines under its own name" {
    set netlist [stage_loop_text cells/rk_ptat_stage.spice]
    set decks [decks::all [stage_loop_sizes] $netlist]
    set want [lsearch -all -inline -regexp [split $netlist \n] {^X}]
    foreach name {chain_step chain_loop} {
        set lines [split [dict get $decks ${name}_laid] \n]
        set first [lsearch -exact $lines ".subckt rk_ptat_stage_laid VDD VSS IN FB OUT BIAS"]
        set last [lsearch -exact $lines ".ends rk_ptat_stage_laid"]
        if {$first < 0 || $last < $first} {error "${name}_laid has no rk_ptat_stage_laid"}
        expect_equal [lrange $lines [expr {$first + 1}] [expr {$last - 1}]] $want "${name}_laid's stage"
        if {[lsearch -regexp $lines { rk_ptat_stage$}] >= 0} {error "${name}_laid places rk_ptat_stage"}
        set placed [llength [lsearch -all -regexp $lines {^X.* rk_ptat_stage_laid$}]]
        set plain [llength [lsearch -all -regexp [split [dict get $decks $name] \n] {^X.* rk_ptat_stage$}]]
        expect_equal $placed $plain "stages in ${name}_laid"
    }
    foreach cell [decks::stage_cells [stage_loop_sizes]] {
        if {[lsearch -regexp $want " $cell\$"] < 0} {error "the stage netlist places no $cell"}
    }
}

test "decks: each chain deck holds a cap on each subtract follower's source, and none without addsub.cap" {
    set sizes [stage_loop_sizes]
    dict set sizes addsub cap 0.1
    dict set sizes chain subtract_after {1 2}
    set decks [decks::all $sizes]
    foreach name {chain_step chain_loop chain_line chain_psrr} {
        set text [dict get $decks $name]
        expect_equal [regexp -all -line {^Xs1cap i2 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07$} $text] 1 "$name stage 2's cap"
        expect_equal [regexp -all -line {^Xs2cap i3 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07$} $text] 1 "$name stage 3's cap"
        expect_equal [regexp -all -line {^X\S*cap } $text] 2 "$name caps"
    }
    dict unset sizes addsub cap
    set decks [decks::all $sizes]
    expect_equal [regexp -all -line {^X\S*cap } [dict get $decks chain_step]] 0 "caps without addsub.cap"
}

test "decks: without the stage netlist no laid twin is written" {
    set decks [decks::all [stage_loop_sizes]]
    expect_equal [lsort [dict keys $decks]] {chain_line chain_loop chain_psrr chain_step stage_loop stage_step}
}

foreach {case text pattern} {
    no_subcircuit "XMtail1 S BIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt L=8 W=4\n" "*no .subckt rk_ptat_stage*"
    no_ends ".subckt rk_ptat_stage VDD VSS IN FB OUT BIAS\nXpair IN FB DA DB S S rk_stage_pair\n" "*no .ends*"
    twice ".subckt rk_ptat_stage A\n.ends\n.subckt rk_ptat_stage A\n.ends\n" "*defines rk_ptat_stage twice*"
    garbled ".subckt rk_ptat_stage A\nR1 A B 1k\n.ends\n" "*no instance: \"R1 A B 1k\"*"
} {
    test "decks: a stage netlist with $case is refused" [list expect_error $pattern \
        [list decks::laid_stage [subst -nocommands -novariables $text] rk_ptat_stage_laid]]
}

test "decks: the writer stops on a missing stage netlist and writes no deck" {
    set dir [scratch stage_loop_no_stage]
    if {![catch {exec tclsh benches/rk_blocks/write_decks.tcl [file join $dir out] [file join $dir none.spice]} message]} {
        error "the writer passed without a stage netlist"
    }
    if {![string match "*no readable stage netlist*" $message]} {error "unclear message: $message"}
    expect_equal [glob -nocomplain [file join $dir out *.spice]] {} "decks written"
}

test "decks: the chain loop opens every stage at its own FB in the chain, with Vref held" {
    set text [dict get [decks::all [stage_loop_sizes]] chain_loop]
    foreach line [list "Vvref vref 0 $decks::fixed_vref" "Xstage1 vdd 0 half fl1 o1 bias rk_ptat_stage" \
            "Xstage2 vdd 0 i2 fl2 o2 bias rk_ptat_stage" "Xstage3 vdd 0 i3 fl3 o3 bias rk_ptat_stage" \
            "Xstage4 vdd 0 o3 fl4 o4 bias rk_ptat_stage"] {
        if {[string first $line $text] < 0} {error "no line \"$line\""}
    }
    for {set index 1} {$index <= 4} {incr index} {
        foreach line [list "Vl$index fb$index fl$index 0" "Vz$index fb$index o$index dc 0 ac 0" \
                "Iz$index 0 fb$index dc 0 ac 0" \
                "wrdata loop${index}_v.txt vr(o$index) vi(o$index) vr(fb$index) vi(fb$index)"] {
            if {[string first $line $text] < 0} {error "no line \"$line\""}
        }
    }
    if {[string first "Xdut" $text] >= 0 || [string first "Baverage" $text] >= 0} {
        error "the chain loop has a copy of a stage or closes the chain"
    }
}

test "decks: sizes without an add/subtract device are refused" {
    set sizes [stage_loop_sizes]
    dict unset sizes addsub
    expect_error "*the sizes have no addsub*" {decks::all $sizes}
}

test "decks: the writer stops on a missing sizes file and writes no deck" {
    set dir [scratch stage_loop_writer]
    file mkdir [file join $dir benches rk_blocks] [file join $dir sizing lib]
    file copy benches/rk_blocks/write_decks.tcl benches/rk_blocks/decks.tcl [file join $dir benches rk_blocks]
    file copy sizing/lib/circuit.tcl [file join $dir sizing lib]
    if {![catch {exec tclsh [file join $dir benches rk_blocks write_decks.tcl] [file join $dir out]} message]} {
        error "the writer passed without sizes"
    }
    if {![string match "*no readable sizes file*" $message]} {error "unclear message: $message"}
    expect_equal [glob -nocomplain [file join $dir out *.spice]] {} "decks written"
}

# nulling element

test "circuit: the Miller cap sits behind the nulling element, whose gate is the replica's" {
    set text [circuit::stage s [dict get [stage_loop_sizes] stage]]
    foreach line {"Xmiller mz out" "Xnz1 da ng mz vss" "Xnreplica1 ng ng y vss" "Xnsource ng bias vdd vdd"} {
        if {[string first $line $text] < 0} {error "no \"$line\" in the stage"}
    }
}

test "circuit: DA's level copy is one device without level_units and level_series" {
    set stage [dict get [stage_loop_sizes] stage]
    dict unset stage nulling level_units
    dict unset stage nulling level_series
    set text [circuit::stage s $stage]
    expect_equal [regexp -all -line {^Xnlevel1_1 y y vss vss } $text] 1 "single level device"
    expect_equal [regexp -all -line {^Xnlevel} $text] 1 "level devices"
}

test "circuit: DA's level copy as strings runs from Y down to VSS, gates on Y" {
    set stage [dict get [stage_loop_sizes] stage]
    dict set stage nulling level_units 2
    dict set stage nulling level_series 3
    set text [circuit::stage s $stage]
    expect_equal [regexp -all -line {^Xnlevel} $text] 6 "level units"
    foreach string {1 2} {
        foreach line [list "Xnlevel${string}_1 nlevel_${string}_1 y vss vss " \
                "Xnlevel${string}_2 nlevel_${string}_2 y nlevel_${string}_1 vss " \
                "Xnlevel${string}_3 y y nlevel_${string}_2 vss "] {
            if {[string first $line $text] < 0} {error "no \"$line\" in the stage"}
        }
    }
    dict set stage nulling level_series 0
    expect_error "*nulling.level_series must be a whole number*" {circuit::stage s $stage}
    dict set stage nulling level_series 1
    dict set stage nulling level_units x
    expect_error "*nulling.level_units must be a whole number*" {circuit::stage s $stage}
}

test "circuit: the subtract follower's source carries addsub.cap to VSS, and nothing without it" {
    set sizes [stage_loop_sizes]
    dict set sizes addsub cap 0.1
    set lines [regexp -all -inline -line {^Xcap .*$} [circuit::subtract f $sizes]]
    expect_equal $lines [list "Xcap out vss sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07"] "cap line"
    dict set sizes addsub cap 0.4
    expect_equal [regexp -all -inline -line {^Xcap .*$} [circuit::subtract f $sizes]] \
        [list "Xcap out vss sky130_fd_pr__cap_mim_m3_1 w=14.14 l=14.14"] "a larger cap"
    dict unset sizes addsub cap
    expect_equal [regexp -all -line {^Xcap } [circuit::subtract f $sizes]] 0 "cap lines without addsub.cap"
    dict set sizes addsub cap -0.1
    expect_error "*addsub.cap must be a positive length*" {circuit::subtract f $sizes}
    dict set sizes addsub cap ""
    expect_error "*addsub.cap must be a positive length*" {circuit::subtract f $sizes}
}

test "circuit: the mirror's node cap sits from DB to VSS" {
    set text [circuit::stage s [dict get [stage_loop_sizes] stage]]
    if {[string first "Xmirrorcap db vss sky130_fd_pr__cap_mim_m3_1 " $text] < 0} {error "no mirror cap in the stage"}
}

test "circuit: each add/subtract device has the sizes' units, and one unit without them" {
    set sizes [stage_loop_sizes]
    dict set sizes addsub units 3
    dict set sizes addsub divider_units 5
    set divider [circuit::divider d $sizes]
    set subtract [circuit::subtract f $sizes]
    expect_equal [regexp -all -line {^Xtop_\d+ vref vref half half } $divider] 5 "divider top units"
    expect_equal [regexp -all -line {^Xbottom_\d+ half half vss vss } $divider] 5 "divider bottom units"
    expect_equal [regexp -all -line {^Xfollower_\d+ fd in out out } $subtract] 3 "follower units"
    expect_equal [regexp -all -line {^Xsink_\d+ out half vss vss } $subtract] 3 "sink units"
    dict unset sizes addsub units
    dict unset sizes addsub divider_units
    expect_equal [regexp -all -line {^Xtop vref vref half half } [circuit::divider d $sizes]] 1 "one divider unit"
    dict set sizes addsub units 0
    expect_error "*addsub.units must be a whole number*" {circuit::subtract f $sizes}
}

test "circuit: a nulling element with the cascode on the mirror is refused" {
    set stage [dict get [stage_loop_sizes] stage]
    dict set stage cascode place mirror
    expect_error "*nulling element needs the native cascode on the amplifier*" {circuit::stage s $stage}
}

test "circuit: a nulling element without its bias copy is refused" {
    set stage [dict get [stage_loop_sizes] stage]
    dict unset stage nulling source_l
    expect_error "*nulling.source_l*" {circuit::stage s $stage}
}

# screen

test "screen: a least margin just above 45 degrees stays and just under is dropped" {
    set entries [list [stage_loop_entry a 10] [stage_loop_entry b 11]]
    set kept [sizing::loop_passing $entries [stage_loop_margins {a 45.01 b 44.99}]]
    expect_equal [lmap entry $kept {dict get $entry name}] a
    set kept [sizing::loop_passing $entries [stage_loop_margins {a 44.99 b 45.01}]]
    expect_equal [lmap entry $kept {dict get $entry name}] b
}

test "screen: a candidate with no margin is an error" {
    expect_error "*no stage loop margin for b*" {
        sizing::loop_passing [list [stage_loop_entry a 10] [stage_loop_entry b 11]] [stage_loop_margins {a 50}]
    }
}

test "screen: within 5 ppm/K the less skewed drift wins, in both orders" {
    set a [stage_loop_entry a 20.0]
    set b [stage_loop_entry b 24.0]
    expect_equal [dict get [sizing::prefer_skewed [list $a $b] {a 90 b 60}] name] b
    expect_equal [dict get [sizing::prefer_skewed [list $b $a] {a 90 b 60}] name] b
    expect_equal [dict get [sizing::prefer_skewed [list $b $a] {a 60 b 90}] name] a
}

test "screen: a candidate just past 5 ppm/K keeps out however little it drifts at sf and fs" {
    set a [stage_loop_entry a 20.0]
    set b [stage_loop_entry b 25.01]
    expect_equal [dict get [sizing::prefer_skewed [list $b $a] {a 90 b 10}] name] a
}

test "screen: kit nokit and corner zz are refused with no deck written" {
    set dir [scratch stage_loop_screen]
    set sizes [stage_loop_sizes]
    expect_error "*no kit nokit*" {sizing::loop_screen $dir nokit {tt} [list $sizes]}
    expect_error "*corner zz does not exist*" {sizing::loop_screen $dir sky130A {zz} [list $sizes]}
    expect_equal [glob -nocomplain -directory $dir *.sp] {} "decks written"
}

test "screen: a run with no AC data is an error" {
    set dir [scratch stage_loop_empty]
    expect_error "*does not exist*" {sizing::loop_figures $dir deck_}
}

test "screen: the least over four synthetic stages is read from their files" {
    set dir [scratch stage_loop_files]
    foreach k {1 2 3 4} p2 {4e5 2e5 3e5 5e5} {
        stage_loop_write $dir deck_loop$k $p2
    }
    set least [sizing::loop_figures $dir deck_]
    expect_equal [dict get $least pm_deg_stage] 2 "stage of the least margin"
    foreach k {1 2 3 4} p2 {2e5 4e5 3e5 1.5e5} {
        stage_loop_write $dir deck_loop$k $p2
    }
    expect_equal [dict get [sizing::loop_figures $dir deck_] pm_deg_stage] 4 "stage of the least margin"
}

test "decks: the loop and step benches hold Vref, and the ramp bench closes the chain" {
    set decks [decks::all [stage_loop_sizes]]
    foreach name {stage_loop stage_step} {
        if {[string first "Vvref vref 0 $decks::fixed_vref" [dict get $decks $name]] < 0} {error "$name does not hold Vref"}
        if {[string first "Baverage" [dict get $decks $name]] >= 0} {error "$name closes the chain"}
    }
    set ramp [dict get $decks chain_step]
    foreach line {"Baverage vref 0 V = 0.5 * (v(e) + v(o4))" "Vramp ramp 0 dc 1 pwl(0 0 10u 1)" "I = v(ramp)*"} {
        if {[string first $line $ramp] < 0} {error "chain_step lacks \"$line\""}
    }
}

test "screen: a candidate with a run that never crosses unity is dropped, whatever its other margins" {
    set margins [stage_loop_margins {a 60 b 50}]
    dict set margins a failed [list {fs 1.1 -40 "loop: |T| stays below unity"}]
    set kept [sizing::loop_passing [list [stage_loop_entry a 10] [stage_loop_entry b 11]] $margins]
    expect_equal [lmap entry $kept {dict get $entry name}] b
    if {![string match "a: no unity crossing at fs, 1.1, -40" [sizing::loop_summary a $margins]]} {
        error "unclear summary: [sizing::loop_summary a $margins]"
    }
}

# primitive benches of the stage's cells

test "renkit benches: stage_pair and stage_mirror hold the ratios and unit of sizing/sizes.tcl" {
    set stage [dict get [stage_loop_sizes] stage]
    set pair [stage_loop_text benches/renkit/stage_pair.spice]
    set mirror [stage_loop_text benches/renkit/stage_mirror.spice]
    set n [expr {[dict get $stage pair mb] * [dict get $stage pair sa] / double([dict get $stage pair ma] * [dict get $stage pair sb])}]
    if {![regexp -line {^\.param ratio=(\S+) } $pair -> ratio] || $ratio != $n} {
        error "stage_pair.spice has ratio [expr {[info exists ratio] ? $ratio : {none}}], the sizes N = $n"
    }
    set unit "L=[dict get $stage pair l] W=[dict get $stage pair w]"
    if {[string first "Xunit du gu vdd vdd sky130_fd_pr__[dict get $stage pair model] $unit " $pair] < 0} {
        error "stage_pair.spice's slope unit is not $unit"
    }
    set k [expr {[dict get $stage mirror a] / double([dict get $stage mirror b])}]
    if {![regexp -line {^\.param k=(\S+)$} $mirror -> got] || $got != $k} {
        error "stage_mirror.spice has k [expr {[info exists got] ? $got : {none}}], the sizes K = $k"
    }
}
