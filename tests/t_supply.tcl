# The chain's supply figures: the line and rejection readers (tools/supply.tcl), the benches' post
# script (benches/rk_blocks/supply_post.tcl) and the sizing fit's supply screen (sizing/supply.tcl)

source tools/supply.tcl
source sizing/chain.tcl

proc supply_write {path rows} {
    set handle [open $path w]
    puts $handle [join $rows \n]
    close $handle
    return $path
}

proc supply_case {name} {
    return [file join tests cases supply_$name.txt]
}

# An AC table as ngspice's wrdata writes it with one scale: frequency, real, imaginary. The
# transfer is flat at MAGNITUDE with a phase of 30 degrees, from 0.1 Hz in ten points a decade.
proc supply_ac {path magnitude {last 1e6} {first 0.1}} {
    set rows {}
    set decades [expr {round(log10($last / $first))}]
    for {set k 0} {$k <= 10 * $decades} {incr k} {
        set frequency [expr {$first * 10.0 ** ($k / 10.0)}]
        lappend rows [format " %.12e  %.12e  %.12e" $frequency [expr {$magnitude * cos(acos(-1) / 6)}] \
            [expr {$magnitude * sin(acos(-1) / 6)}]]
    }
    return [supply_write $path $rows]
}

# A post-script run folder with the given files; NAMES maps file name to rows
proc supply_run {name files} {
    set dir [scratch supply_$name]
    dict for {file rows} $files {
        supply_write [file join $dir $file] $rows
    }
    return $dir
}

proc supply_post {dir mode {process tt}} {
    return [run_post benches/rk_blocks/supply_post.tcl [list SIGNOFF_DIR $dir SIGNOFF_PROCESS $process] $mode]
}

# line reader

test "supply line: the two supplies in either order give the same figure" {
    set dir [scratch supply_line_order]
    set up [supply_write [file join $dir up.txt] {"1.1 0.6000" "1.3 0.6008"}]
    set down [supply_write [file join $dir down.txt] {"1.3 0.6008" "1.1 0.6000"}]
    expect_near [supply::line_mv_per_v $up] 4.0 1e-9 "rising order"
    expect_near [supply::line_mv_per_v $down] 4.0 1e-9 "falling order"
}

test "supply line: a falling Vref gives a negative figure" {
    set dir [scratch supply_line_sign]
    expect_near [supply::line_mv_per_v [supply_write [file join $dir t.txt] {"1.1 0.6010" "1.3 0.6000"}]] -5.0 1e-9
}

test "supply line: a run with one supply point missing fails" {
    expect_error "*no point at 1.3 V*did not finish*" {supply::line_mv_per_v [supply_case line_one_point]}
}

test "supply line: a garbled row, an empty file and a missing file fail" {
    expect_error "*is not a finite number*" {supply::line_mv_per_v [supply_case line_garbled]}
    expect_error "*is empty*" {supply::line_mv_per_v [supply_case line_empty]}
    expect_error "*does not exist*" {supply::line_mv_per_v [supply_case no_such_file]}
}

test "supply line: one supply twice is refused" {
    expect_error "*holds the supply 1.1 V twice*" {supply::line_mv_per_v [supply_case line_twice]}
}

# rejection reader

test "supply rejection: known transfers just above and just under 48 dB come back" {
    set dir [scratch supply_rejection_known]
    foreach db {48.01 47.99} {
        set path [supply_ac [file join $dir t_$db.txt] [expr {10.0 ** (-$db / 20.0)}]]
        set figures [supply::rejection $path]
        expect_near [dict get $figures dc_db] $db 1e-6 "DC at $db dB"
        expect_near [dict get $figures 1k_db] $db 1e-6 "1 kHz at $db dB"
    }
}

test "supply rejection: DC is the first point and 1 kHz its own, each read apart" {
    set dir [scratch supply_rejection_apart]
    set rows {}
    foreach {frequency magnitude} {0.1 0.002 1.0 0.003 1000.0 0.01 10000.0 0.1} {
        lappend rows "$frequency $magnitude 0.0"
    }
    set figures [supply::rejection [supply_write [file join $dir t.txt] $rows]]
    expect_near [dict get $figures dc_db] [expr {-20 * log10(0.002)}] 1e-9 "DC"
    expect_near [dict get $figures 1k_db] 40.0 1e-9 "1 kHz"
}

test "supply rejection: AC data with no point at 1 kHz fails" {
    set dir [scratch supply_rejection_no_1k]
    set path [supply_write [file join $dir t.txt] {"0.1 0.001 0" "999 0.001 0" "1001 0.001 0"}]
    expect_error "*no point at 1000 Hz*" {supply::rejection $path}
}

test "supply rejection: a garbled AC file, a two-column file and a falling frequency fail" {
    expect_error "*is not a finite number*" {supply::rejection [supply_case ac_garbled]}
    expect_error "*has 2 columns, want 3*" {supply::rejection [supply_case line_one_point]}
    expect_error "*does not rise*" {supply::rejection [supply_case ac_falling]}
}

test "supply rejection: a sweep that starts above 1 Hz has no DC point" {
    set dir [scratch supply_rejection_late]
    expect_error "*above the 1.0 Hz that stands for DC*" {
        supply::rejection [supply_ac [file join $dir t.txt] 0.001 1e6 10.0]
    }
}

test "supply rejection: a zero transfer is refused, not read as endless rejection" {
    expect_error "*not a positive finite number*" {supply::rejection_db 0.0}
}

# operating point of the AC run

test "supply op: the chain's state passes; the dead state and an unsettled divider fail" {
    set dir [scratch supply_op]
    supply::check_op [supply_write [file join $dir live.txt] {"0.6080 0.3040"}]
    expect_error "*outside 0.5 to 0.7 V*" {supply::check_op [supply_write [file join $dir dead.txt] {"0.29 0.145"}]}
    expect_error "*has not settled*" {supply::check_op [supply_write [file join $dir off.txt] {"0.634 0.348"}]}
    expect_error "*has 2 rows*" {supply::check_op [supply_write [file join $dir two.txt] {"0.6 0.3" "0.6 0.3"}]}
}

# post script

test "supply post: good tables give mv_per_v, psrr_dc_db and psrr_1k_db" {
    set dir [supply_run good {chain_line.txt {"1.1 0.6070" "1.3 0.6065"} chain_psrr_op.txt {"0.607 0.3035"}
        chain_line_op_low.txt {"0.6070 0.3035"} chain_line_op_high.txt {"0.6065 0.30325"}}]
    supply_ac [file join $dir chain_psrr_ac.txt] 0.002
    lassign [supply_post $dir line] status out err
    expect_equal $status 0 "line status ($err)"
    if {![regexp {^mv_per_v = ([0-9.eE+-]+)$} $out -> value]} {error "line output: $out"}
    expect_near $value 2.5 1e-4 "absolute line"
    lassign [supply_post $dir psrr] status out err
    expect_equal $status 0 "psrr status ($err)"
    if {![regexp {^psrr_dc_db = ([0-9.eE+-]+)\npsrr_1k_db = ([0-9.eE+-]+)$} $out -> dc k1]} {error "psrr output: $out"}
    expect_near $dc [expr {-20 * log10(0.002)}] 1e-3 "dc_db"
    expect_near $k1 [expr {-20 * log10(0.002)}] 1e-3 "1k_db"
}

test "supply post: a missing table, a corner outside the five and a bad mode print no figure" {
    set dir [supply_run missing {chain_line.txt {"1.1 0.6070"} chain_line_op_low.txt {"0.6070 0.3035"}
        chain_line_op_high.txt {"0.6065 0.30325"}}]
    foreach {mode process pattern} {
        line tt "*no point at 1.3 V*"
        psrr tt "*does not exist*"
        line zz "*\"zz\" is not one of tt ss ff sf fs*"
        both tt "*usage*"
    } {
        lassign [supply_post $dir $mode $process] status out err
        expect_equal $status 1 "status of $mode at $process"
        expect_equal $out "" "figures of $mode at $process"
        if {![string match $pattern $err]} {error "$mode at $process: unclear message: $err"}
    }
}

test "supply post: a line run whose op at one supply is dead or unsettled prints no figure" {
    foreach {case op pattern} {
        dead {0.29 0.145} "*dead state*"
        unsettled {0.6065 0.3055} "*has not settled*"
    } {
        set dir [supply_run line_$case [list chain_line.txt {"1.1 0.6070" "1.3 0.6065"} \
            chain_line_op_low.txt {"0.6070 0.3035"} chain_line_op_high.txt [list $op]]]
        lassign [supply_post $dir line] status out err
        expect_equal $status 1 "status, $case"
        expect_equal $out "" "figures, $case"
        if {![string match $pattern $err]} {error "$case: unclear message: $err"}
    }
}

test "supply post: an AC run about the dead state prints no figure" {
    set dir [supply_run dead {chain_psrr_op.txt {"0.29 0.145"}}]
    supply_ac [file join $dir chain_psrr_ac.txt] 0.002
    lassign [supply_post $dir psrr] status out err
    expect_equal $status 1 "status"
    expect_equal $out "" "figures"
}

# sizing screen

# Runs as supply_runs returns them: Vref at each supply rises by SLOPE (V/V), but by SLOPE_LOW
# from 1.1 to 1.11 V; each corner of SLOPES with its own slope
proc supply_screen_runs {name slopes {slope_low ""}} {
    set runs {}
    foreach vdd $sizing::supply_points {
        dict for {corner slope} $slopes {
            set low [expr {$slope_low eq "" ? $slope : $slope_low}]
            set vref [expr {$vdd <= 1.11 ? 0.6 + $low * ($vdd - 1.1) : 0.6 + $low * 0.01 + $slope * ($vdd - 1.11)}]
            dict set runs $vdd $name $corner [dict create vref_m40 $vref vref_27 $vref vref_125 $vref]
        }
    }
    return $runs
}

test "supply screen: the worst of two unequal corners is taken in either order" {
    foreach order {{tt 0.002 ss 0.003} {ss 0.003 tt 0.002}} {
        set figures [sizing::supply_figures [supply_screen_runs a $order] a [dict keys $order]]
        expect_near [lindex [dict get $figures line] 0] 3.0 1e-6 "line, order $order"
        expect_equal [lindex [dict get $figures line] 1] ss "corner of the line, order $order"
        expect_equal [lindex [dict get $figures rejection] 1] ss "corner of the rejection, order $order"
    }
}

# Runs whose Vref rises by LINE (V/V) x 0.2 V from 1.1 to 1.3 V, but only 3 mV/V within 10 mV
# of either end, so that the line alone decides
proc supply_mid_runs {name line} {
    set ends 0.003
    set top [expr {0.6 + $line * 0.2}]
    set runs {}
    foreach {vdd vref} [list 1.1 0.6 1.105 [expr {0.6 + $ends * 0.005}] 1.11 [expr {0.6 + $ends * 0.01}] \
            1.29 [expr {$top - $ends * 0.01}] 1.295 [expr {$top - $ends * 0.005}] 1.3 $top] {
        dict set runs $vdd $name tt [dict create vref_m40 $vref vref_27 $vref vref_125 $vref]
    }
    return $runs
}

test "supply screen: a line just past 4 mV/V is dropped and one just under stays" {
    set figures {}
    dict set figures a [sizing::supply_figures [supply_mid_runs a 0.004001] a {tt}]
    dict set figures b [sizing::supply_figures [supply_mid_runs b 0.003999] b {tt}]
    expect_near [lindex [dict get $figures b rejection] 0] [expr {-20 * log10(0.003)}] 1e-6 "rejection"
    set entries [list [dict create name a] [dict create name b]]
    expect_equal [lmap entry [sizing::supply_passing $entries $figures] {dict get $entry name}] b
}

test "supply screen: a steep slope at the low end is reported where it falls, and drops nothing" {
    # 3 mV/V over the whole range, but 4.1 mV/V (47.7 dB) in the first 10 mV
    set figures {}
    dict set figures a [sizing::supply_figures [supply_screen_runs a {tt 0.003} 0.0041] a {tt}]
    dict set figures b [sizing::supply_figures [supply_screen_runs b {tt 0.003} 0.0039] b {tt}]
    expect_near [lindex [dict get $figures a rejection] 0] [expr {-20 * log10(0.0041)}] 1e-6 "rejection"
    expect_equal [lindex [dict get $figures a rejection] 3] 1.1 "supply of the least rejection"
    expect_near [lindex [dict get $figures b rejection] 0] [expr {-20 * log10(0.0039)}] 1e-6 "rejection of b"
    set entries [list [dict create name a] [dict create name b]]
    expect_equal [lmap entry [sizing::supply_passing $entries $figures] {dict get $entry name}] {a b}
}

test "supply screen: a Vref that bends has its own slope at each end" {
    # Vref = 0.6 + 0.005 (VDD - 1.1) - 0.005 (VDD - 1.1)^2: 5 mV/V at 1.1 V and 3 mV/V at 1.3 V
    set runs {}
    foreach vdd $sizing::supply_points {
        set x [expr {$vdd - 1.1}]
        set vref [expr {0.6 + 0.005 * $x - 0.005 * $x * $x}]
        dict set runs $vdd a tt [dict create vref_m40 $vref vref_27 $vref vref_125 $vref]
    }
    set figures [sizing::supply_figures $runs a {tt}]
    expect_near [dict get $figures table tt/27 rejection_1.1] [expr {-20 * log10(0.005)}] 1e-6 "at 1.1 V"
    expect_near [dict get $figures table tt/27 rejection_1.3] [expr {-20 * log10(0.003)}] 1e-6 "at 1.3 V"
    expect_near [dict get $figures table tt/27 line] 4.0 1e-6 "line"
}

test "supply screen: a missing or uneven supply point and a missing candidate are errors" {
    set runs [supply_screen_runs a {tt 0.002}]
    dict unset runs 1.295
    expect_error "*no run of a at 1.295 V*" {sizing::supply_figures $runs a {tt}}
    set saved $sizing::supply_points
    set sizing::supply_points {1.1 1.105 1.12 1.29 1.295 1.3}
    set uneven [catch {sizing::supply_figures [supply_screen_runs a {tt 0.002}] a {tt}} message]
    set sizing::supply_points $saved
    expect_equal $uneven 1 "uneven points refused"
    if {![string match "*not evenly spaced*" $message]} {error "unclear message: $message"}
    expect_error "*no run of a at ss, 1.1 V*" {sizing::supply_figures [supply_screen_runs a {tt 0.002}] a {tt ss}}
    expect_error "*no supply figures for b*" {sizing::supply_passing [list [dict create name b]] {}}
}

test "supply step: kit nokit and a corner outside the five write no deck" {
    set out [scratch supply_step_bad]
    source sizing/sizes.tcl
    expect_error "*no kit nokit*" {sizing::supply_step $out nokit $sizes}
    expect_error "*corner zz does not exist*" {sizing::shares [file join $out shares] sky130A zz $sizes}
    expect_equal [glob -nocomplain -directory $out -types f */*.sp */*/*.sp] {} "decks written"
}

test "circuit: a held path that does not exist is refused" {
    source sizing/sizes.tcl
    expect_error "*no supply path \"diode\" to hold*" {circuit::chain $sizes {1 2} diode}
}

test "circuit: held tails take the held supply and bias, the loads stay on VDD" {
    source sizing/sizes.tcl
    set text [circuit::chain $sizes {1 2} tails]
    foreach line {"Xtail1 s biashold vddhold vddhold" "Xload1 out bias vdd vdd" "Vhold vddhold 0 1.2"} {
        if {[string first $line $text] < 0} {error "no \"$line\""}
    }
}

# decks

test "decks: the supply benches close the chain, cascode each follower and write their tables" {
    source sizing/sizes.tcl
    set decks [decks::all $sizes]
    foreach name {chain_line chain_psrr} {
        set text [dict get $decks $name]
        foreach line [list "Baverage vref 0 V = 0.5 * (v(e) + v(o4))" "Xs1cascode vdd o1 fd1 0 " \
                "Xs1follower_1 fd1 o1 i2 i2 " "abstol=1e-15"] {
            if {[string first $line $text] < 0} {error "$name lacks \"$line\""}
        }
        set units [circuit::addsub_units $sizes units]
        expect_equal [llength [regexp -all -inline -line {^Xs1follower_\d+ fd1 o1 i2 i2 } $text]] $units \
            "$name: follower units under the cascode"
        if {[string first "Vvref" $text] >= 0} {error "$name holds Vref"}
    }
    set line [dict get $decks chain_line]
    foreach want {"alter vdd dc=1.1" "alter vdd dc=1.3" "> chain_line.txt" ">> chain_line.txt" \
            "> chain_line_op_low.txt" "> chain_line_op_high.txt" "optran 1 1 1 10u 2m 0"} {
        if {[string first $want $line] < 0} {error "chain_line lacks \"$want\""}
    }
    set psrr [dict get $decks chain_psrr]
    foreach want {"Vdd vdd 0 dc {vdd} ac 1" "> chain_psrr_op.txt" "wrdata chain_psrr_ac.txt v(vref)" "ac dec 10 0.1 1e6"} {
        if {[string first $want $psrr] < 0} {error "chain_psrr lacks \"$want\""}
    }
}

test "decks: the loop and step benches hold Vref within 3 mV of the chain's value at tt, 27 °C" {
    set handle [open sizing/report.md]
    set report [read $handle]
    close $handle
    if {![regexp {drift and Vref at 27 °C, tt, 1.2 V, ideal core \| [0-9.]+ ppm/K, ([0-9.]+) V} $report -> vref]} {
        error "the sizing report has no Vref at tt, 27 °C"
    }
    expect_near $decks::fixed_vref $vref 0.003 "held Vref"
}
