# Stage loop gain and margins (tools/loop.tcl, benches/rk_blocks/stage_loop_post.tcl)

source tools/loop.tcl

set loop_degrees [expr {180.0 / acos(-1.0)}]

proc loop_case {name} {
    return [file join tests cases loop_$name.txt]
}

# 40 points a decade from 1e-4 Hz to 1e9 Hz, as the deck sweeps
proc loop_grid {} {
    set frequencies {}
    for {set i 0} {$i <= 520} {incr i} {
        lappend frequencies [expr {10.0 ** (-4.0 + $i / 40.0)}]
    }
    return $frequencies
}

# Shapes give {log10|T| phase_deg} at a frequency
proc loop_rational {gain zeros poles frequency} {
    set level [expr {log10($gain)}]
    set phase 0.0
    foreach zero $zeros {
        set level [expr {$level + 0.5 * log10(1.0 + ($frequency / $zero) ** 2)}]
        set phase [expr {$phase + atan($frequency / $zero) * $::loop_degrees}]
    }
    foreach pole $poles {
        set level [expr {$level - 0.5 * log10(1.0 + ($frequency / $pole) ** 2)}]
        set phase [expr {$phase - atan($frequency / $pole) * $::loop_degrees}]
    }
    return [list $level $phase]
}

# Second-order low pass of gain GAIN, peaking near NATURAL with quality Q
proc loop_resonant {gain natural q frequency} {
    set u [expr {$frequency / $natural}]
    set level [expr {log10($gain) - 0.5 * log10((1.0 - $u * $u) ** 2 + ($u / $q) ** 2)}]
    return [list $level [expr {-atan2($u / $q, 1.0 - $u * $u) * $::loop_degrees}]]
}

# |T| above unity between 10 Hz and 10 kHz only, phase linear in log f through PHASE1 at 10 Hz
# and PHASE2 at 10 kHz
proc loop_bump {phase1 phase2 frequency} {
    set x [expr {log10($frequency)}]
    set level [expr {-0.1 * ($x - 1.0) * ($x - 4.0)}]
    return [list $level [expr {$phase1 + ($phase2 - $phase1) * ($x - 1.0) / 3.0}]]
}

proc loop_complex {shape frequency} {
    lassign [{*}$shape $frequency] level phase
    set magnitude [expr {10.0 ** $level}]
    set radians [expr {$phase / $::loop_degrees}]
    return [list [expr {$magnitude * cos($radians)}] [expr {$magnitude * sin($radians)}]]
}

proc loop_response {shape} {
    return [lmap frequency [loop_grid] {list $frequency {*}[loop_complex $shape $frequency]}]
}

# Unity crossing of SHAPE between LOW and HIGH Hz by bisection in log f
proc loop_crossover {shape low high} {
    set above [expr {[lindex [{*}$shape $low] 0] > 0}]
    for {set i 0} {$i < 200} {incr i} {
        set middle [expr {sqrt($low * $high)}]
        if {([lindex [{*}$shape $middle] 0] > 0) == $above} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {sqrt($low * $high)}]
}

proc loop_analytic_pm {shape low high} {
    set crossover [loop_crossover $shape $low $high]
    return [expr {180.0 + [lindex [{*}$shape $crossover] 1]}]
}

# Complex arithmetic on {re im}
proc loop_multiply {a b} {
    lassign $a a_re a_im
    lassign $b b_re b_im
    return [list [expr {$a_re * $b_re - $a_im * $b_im}] [expr {$a_re * $b_im + $a_im * $b_re}]]
}

proc loop_divide {a b} {
    lassign $a a_re a_im
    lassign $b b_re b_im
    set scale [expr {$b_re * $b_re + $b_im * $b_im}]
    return [list [expr {($a_re * $b_re + $a_im * $b_im) / $scale}] \
        [expr {($a_im * $b_re - $a_re * $b_im) / $scale}]]
}

proc loop_add {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

# Writes the two injection tables of stage K that give the loop gain SHAPE.
# We take Zs = 1 kohm against Zl = 100 kohm || 1 pF, so r = Zs/Zl, Tv = T (1 + r) + r and
# Ti = T (1 + 1/r) + 1/r, which Middlebrook's combination turns back into T.
proc loop_write_pair {dir k shape} {
    set vl {0.5 -0.1}
    set il {2e-5 1e-5}
    set one {1.0 0.0}
    set vhandle [open [file join $dir loop${k}_v.txt] w]
    set ihandle [open [file join $dir loop${k}_i.txt] w]
    foreach frequency [loop_grid] {
        set gain [loop_complex $shape $frequency]
        set r [list 0.01 [expr {2.0 * acos(-1.0) * $frequency * 1e-9}]]
        set inverse [loop_divide $one $r]
        set tv [loop_add [loop_multiply $gain [loop_add $one $r]] $r]
        set ti [loop_add [loop_multiply $gain [loop_add $one $inverse]] $inverse]
        lassign [loop_multiply {-1.0 0.0} [loop_multiply $tv $vl]] vd_re vd_im
        lassign [loop_multiply $ti $il] id_re id_im
        puts $vhandle [format " %.17e  %.17e  %.17e  %.17e  %.17e" \
            $frequency $vd_re $vd_im {*}$vl]
        puts $ihandle [format " %.17e  %.17e  %.17e  %.17e  %.17e" \
            $frequency $id_re $id_im {*}$il]
    }
    close $vhandle
    close $ihandle
}

proc loop_write_rows {path rows} {
    set handle [open $path w]
    puts $handle [join $rows \n]
    close $handle
}

# Moves the frequency of row INDEX (from 0) of a table up by the fraction SHIFT
proc loop_shift_frequency {path index shift} {
    set handle [open $path]
    set rows [split [read -nonewline $handle] \n]
    close $handle
    set row [regexp -all -inline {\S+} [lindex $rows $index]]
    lset row 0 [format %.17e [expr {[lindex $row 0] * (1.0 + $shift)}]]
    loop_write_rows $path [lreplace $rows $index $index " [join $row {  }]"]
}

proc loop_stage_margins {dir k} {
    return [loop::margins [loop::response [file join $dir loop${k}_v.txt] \
        [file join $dir loop${k}_i.txt]]]
}

# responses
set loop_pm_above {loop_rational 1000.0 10e6 {100.0 70.76e3}}
set loop_pm_below {loop_rational 1000.0 10e6 {100.0 67.15e3}}
set loop_three_poles {loop_rational 4.0 {} {1e3 1e3 1e3}}
set loop_two_poles {loop_rational 100.0 {} {10.0 1e7}}
set loop_peaking {loop_resonant 0.5 1e4 5.0}

# reading tables
test "loop: ngspice rows are read as doubles, blank lines skipped" {
    set path [file join [scratch loop_read] loop1_v.txt]
    loop_write_rows $path {
        " 1.00000000e-04  -2.45887520e-01  1.20000000e-03  2.50000000e-04  0.00000000e+00"
        ""
        "   "
        " 1.05925373e-04	-2.45e-1 .5 +3E2 -0.0"
    }
    expect_equal [loop::read_ac $path] \
        {{0.0001 -0.24588752 0.0012 0.00025 0.0} {0.000105925373 -0.245 0.5 300.0 -0.0}} rows
}

foreach {case pattern} {
    word        {loop: tests/cases/loop_word.txt line 4: "failed" is not a finite number}
    four_fields {loop: tests/cases/loop_four_fields.txt line 3 has 4 fields, want 5}
    nan         {loop: tests/cases/loop_nan.txt line 5: "nan" is not a finite number}
    falling     {loop: tests/cases/loop_falling.txt line 4: frequency 0.00010592537 does not rise above 0.00011220185}
} {
    test "loop: a garbled table fails ($case)" [list expect_error $pattern \
        [list loop::read_ac [loop_case $case]]]
}

foreach {case field} {inf inf minus_inf -Inf hex 0x10 huge 1e999 comma 1,5 word volts} {
    test "loop: a field that is not a plain number fails ($case)" [list apply {{case field} {
        set path [file join [scratch loop_field_$case] loop1_i.txt]
        loop_write_rows $path [list " 1e-4  1e-3 0 1e-5 0" " 2e-4  1e-3 $field 1e-5 0"]
        expect_error "loop: $path line 2: \"$field\" is not a finite number" {
            loop::read_ac $path
        }
    }} $case $field]
}

foreach {case rows pattern} {
    one_row        {{ 1e-4 1 0 1 0}}                  {has 1 rows, want at least 2}
    empty          {{}}                               {has 0 rows, want at least 2}
    zero_frequency {{ 0 1 0 1 0} { 1e-4 1 0 1 0}}     {line 1: frequency 0.0 is not positive}
    negative       {{ 1e-4 1 0 1 0} { -2e-4 1 0 1 0}} {line 2: frequency -0.0002 is not positive}
    repeated       {{ 1e-4 1 0 1 0} { 1e-4 1 0 1 0}}  {line 2: frequency 0.0001 does not rise above 0.0001}
    six_fields     {{ 1e-4 1 0 1 0} { 2e-4 1 0 1 0 0}} {line 2 has 6 fields, want 5}
} {
    test "loop: a table with bad rows fails ($case)" [list apply {{case rows pattern} {
        set path [file join [scratch loop_rows_$case] loop2_v.txt]
        loop_write_rows $path $rows
        expect_error "loop: *$path*$pattern" {loop::read_ac $path}
    }} $case $rows $pattern]
}

test "loop: a missing table or a folder fails" {
    expect_error "loop: the table build/tests/no_such_loop.txt does not exist" {
        loop::read_ac build/tests/no_such_loop.txt
    }
    set dir [scratch loop_folder]
    expect_error "loop: $dir is not a file" {loop::read_ac $dir}
}

# Middlebrook combination
test "loop: the two injection tables give T back within 1e-9" {
    set dir [scratch loop_combination]
    loop_write_pair $dir 1 $::loop_three_poles
    set response [loop::response [file join $dir loop1_v.txt] [file join $dir loop1_i.txt]]
    set want [loop_response $::loop_three_poles]
    expect_equal [llength $response] 521 points
    foreach got $response expected $want {
        lassign $got frequency re im
        lassign $expected frequency_want re_want im_want
        expect_near $frequency $frequency_want [expr {1e-15 * $frequency_want}] frequency
        set error [expr {hypot($re - $re_want, $im - $im_want)}]
        if {$error > 1e-9 * (1.0 + hypot($re_want, $im_want))} {
            error "T at $frequency Hz is off by $error"
        }
    }
}

test "loop: frequencies of the two tables must agree within 1e-9" {
    set dir [scratch loop_frequencies]
    loop_write_pair $dir 1 $::loop_three_poles
    set vpath [file join $dir loop1_v.txt]
    set ipath [file join $dir loop1_i.txt]
    loop_shift_frequency $ipath 100 1e-12
    expect_equal [llength [loop::response $vpath $ipath]] 521 points
    loop_shift_frequency $ipath 100 1e-6
    expect_error "loop: row 101 is at * Hz in $vpath but * Hz in $ipath" {
        loop::response $vpath $ipath
    }

    set handle [open $ipath]
    set rows [split [read -nonewline $handle] \n]
    close $handle
    loop_write_rows $ipath [lrange $rows 0 end-1]
    expect_error "loop: $vpath has 521 rows but $ipath has 520" {loop::response $vpath $ipath}
}

test "loop: a zero load-side voltage or current fails naming its table" {
    set dir [scratch loop_zero_load]
    set vpath [file join $dir loop1_v.txt]
    set ipath [file join $dir loop1_i.txt]
    loop_write_rows $vpath {" 1e-4 -2 0 1 0" " 2e-4 -2 0 0 0"}
    loop_write_rows $ipath {" 1e-4 2 0 1 0" " 2e-4 2 0 1 0"}
    expect_error "loop: $vpath row 2: the load-side voltage is zero*" {loop::response $vpath $ipath}
    loop_write_rows $vpath {" 1e-4 -2 0 1 0" " 2e-4 -2 0 1 0"}
    loop_write_rows $ipath {" 1e-4 2 0 0 0" " 2e-4 2 0 1 0"}
    expect_error "loop: $ipath row 1: the load-side current is zero*" {loop::response $vpath $ipath}
}

# phase margin
foreach {case shape side} {above loop_pm_above 1 below loop_pm_below 0} {
    test "loop: a two-pole, one-zero loop with its margin $case 45 degrees" [list apply {{shape side} {
        set shape [set ::$shape]
        set analytic [loop_analytic_pm $shape 1e3 1e6]
        if {($analytic > 45.0) != $side || abs($analytic - 45.0) > 0.6} {
            error "the case itself is off: analytic margin $analytic"
        }
        set margins [loop::margins [loop_response $shape]]
        expect_near [dict get $margins pm_deg] $analytic 0.2 pm_deg
        expect_equal [expr {[dict get $margins pm_deg] > 45.0}] $side "side of 45 degrees"
        expect_near [dict get $margins fc_hz] [loop_crossover $shape 1e3 1e6] 50.0 fc_hz
        expect_near [dict get $margins dc_db] 60.0 1e-6 dc_db
        expect_equal [dict get $margins crossings] 1 crossings
        expect_equal [dict get $margins gm_bounded] 0 gm_bounded
    }} $shape $side]
}

test "loop: the margin comes out the same through the two injection tables" {
    set dir [scratch loop_pm_tables]
    loop_write_pair $dir 1 $::loop_pm_above
    set margins [loop_stage_margins $dir 1]
    expect_near [dict get $margins pm_deg] [loop_analytic_pm $::loop_pm_above 1e3 1e6] 0.2 pm_deg
}

foreach {order phase1 phase2 worse} {
    first_worse  -130.0 -110.0 10.0
    second_worse -110.0 -130.0 1e4
} {
    test "loop: of two unity crossings the worse margin is taken ($order)" \
            [list apply {{phase1 phase2 worse} {
        set margins [loop::margins [loop_response [list loop_bump $phase1 $phase2]]]
        expect_equal [dict get $margins crossings] 2 crossings
        expect_near [dict get $margins pm_deg] 50.0 0.01 pm_deg
        expect_near [dict get $margins fc_hz] $worse [expr {1e-3 * $worse}] fc_hz
        expect_near [dict get $margins dc_db] -80.0 1e-6 dc_db
    }} $phase1 $phase2 $worse]
}

test "loop: a resonant peak crossing unity up and down gives the margin of the later crossing" {
    set up [loop_analytic_pm $::loop_peaking 1e3 1e4]
    set down [loop_analytic_pm $::loop_peaking 1e4 1e5]
    if {$down >= $up} {
        error "the case itself is off: margins $up and $down"
    }
    set margins [loop::margins [loop_response $::loop_peaking]]
    expect_equal [dict get $margins crossings] 2 crossings
    expect_near [dict get $margins pm_deg] $down 0.2 pm_deg
    set fc [loop_crossover $::loop_peaking 1e4 1e5]
    expect_near [dict get $margins fc_hz] $fc [expr {1e-3 * $fc}] fc_hz
}

foreach {case shape side} {
    above {loop_rational 1e6 {} 1e12} above
    below {loop_rational 0.5 {} 1e3}  below
} {
    test "loop: a loop gain that stays $case unity fails" [list apply {{shape side} {
        expect_error "loop: |T| stays $side unity from 0.0001 to 1000000000.0* Hz" {
            loop::margins [loop_response $shape]
        }
    }} $shape $side]
}

# gain margin
test "loop: three equal poles give the gain margin where the phase is -180 degrees" {
    set margins [loop::margins [loop_response $::loop_three_poles]]

    # each pole lags 60 degrees at sqrt(3) times its frequency, where |T| = 4 / 8
    expect_near [dict get $margins gm_db] [expr {20.0 * log10(2.0)}] 0.1 gm_db
    expect_equal [dict get $margins gm_bounded] 1 gm_bounded
    expect_near [dict get $margins dc_db] [expr {20.0 * log10(4.0)}] 1e-6 dc_db
    expect_near [dict get $margins pm_deg] [loop_analytic_pm $::loop_three_poles 1e2 1e4] 0.2 pm_deg
}

test "loop: two poles never reach -180 degrees, so the gain margin is unbounded" {
    set margins [loop::margins [loop_response $::loop_two_poles]]
    expect_equal [dict get $margins gm_bounded] 0 gm_bounded
    set last [expr {-20.0 * [lindex [{*}$::loop_two_poles 1e9] 0]}]
    expect_near [dict get $margins gm_db] $last 1e-6 gm_db
}

test "loop: a phase crossing -180 degrees twice gives the lower gain margin" {
    # the phase dips from -150 to -210 degrees and back while |T| falls 20 dB every three decades
    set response [lmap frequency [loop_grid] {
        set x [expr {log10($frequency)}]
        set phase [expr {-210.0 + 60.0 * abs($x - 2.0) / 6.0}]
        set magnitude [expr {10.0 ** (1.0 - $x / 3.0)}]
        set radians [expr {$phase / $::loop_degrees}]
        list $frequency [expr {$magnitude * cos($radians)}] [expr {$magnitude * sin($radians)}]
    }]
    set margins [loop::margins $response]
    expect_equal [dict get $margins gm_bounded] 1 gm_bounded

    # -180 degrees at 10^-1 and 10^5 Hz, |T| of 10^(4/3) and 10^(-2/3) there
    expect_near [dict get $margins gm_db] [expr {-20.0 * (1.0 + 1.0 / 3.0)}] 1e-6 gm_db
}

test "loop: bad responses fail" {
    expect_error "loop: 1 points in the response, want at least 2" {loop::margins {{1.0 2.0 0.0}}}
    expect_error "loop: point 2 of the response holds \"nan\", not a finite number" {
        loop::margins {{1.0 2.0 0.0} {10.0 nan 0.0}}
    }
    expect_error "loop: point 1 of the response holds \"Inf\", not a finite number" {
        loop::margins {{1.0 Inf 0.0} {10.0 0.5 0.0}}
    }
    expect_error "loop: |T| is 0.0 at 10.0 Hz*" {loop::margins {{1.0 2.0 0.0} {10.0 0.0 0.0}}}
    expect_error "loop: point 2 of the response does not rise in frequency" {
        loop::margins {{10.0 2.0 0.0} {1.0 0.5 0.0}}
    }
    expect_error "loop: point 2 of the response has 2 values, want 3" {
        loop::margins {{1.0 2.0 0.0} {10.0 0.5}}
    }
}

# least over the stages
proc loop_stage {pm gm dc fc} {
    return [dict create dc_db $dc pm_deg $pm fc_hz $fc crossings 1 gm_db $gm gm_bounded 1]
}

test "loop: the least of each figure and its stage, in both orders" {
    set stages [list \
        [loop_stage 41.0 22.0 30.0 9e4] \
        [loop_stage 55.0 18.0 26.0 2e5] \
        [loop_stage 60.0 15.0 28.0 3e5] \
        [loop_stage 48.0 12.0 35.0 4e5]]
    set least [loop::least $stages]
    expect_equal [lsort [dict keys $least]] \
        {dc_db dc_db_stage fc_hz fc_hz_stage gm_db gm_db_stage pm_deg pm_deg_stage} keys
    foreach {key value stage} {pm_deg 41.0 1 gm_db 12.0 4 dc_db 26.0 2 fc_hz 9e4 1} {
        expect_equal [dict get $least $key] $value $key
        expect_equal [dict get $least ${key}_stage] $stage ${key}_stage
    }

    set least [loop::least [lreverse $stages]]
    foreach {key value stage} {pm_deg 41.0 4 gm_db 12.0 1 dc_db 26.0 3 fc_hz 9e4 4} {
        expect_equal [dict get $least $key] $value $key
        expect_equal [dict get $least ${key}_stage] $stage ${key}_stage
    }
}

test "loop: a tie goes to the earlier stage" {
    set least [loop::least [list [loop_stage 50 20 30 1e5] [loop_stage 40 20 30 1e5] \
        [loop_stage 40 20 30 1e5]]]
    expect_equal [dict get $least pm_deg_stage] 2 pm_deg_stage
    expect_equal [dict get $least gm_db_stage] 1 gm_db_stage
}

test "loop: no stages or a stage without a figure fails" {
    expect_error "loop: no stages given" {loop::least {}}
    set partial [dict remove [loop_stage 50 20 30 1e5] gm_db]
    expect_error "loop: stage 2 has no gm_db" {loop::least [list [loop_stage 50 20 30 1e5] $partial]}
    expect_error "loop: stage 1 has no pm_deg" {loop::least {{not a dict}}}
    expect_error "loop: stage 1 fc_hz \"nan\" is not a finite number" {
        loop::least [list [loop_stage 50 20 30 nan]]
    }
}

# post script
proc loop_post {dir process} {
    return [run_post benches/rk_blocks/stage_loop_post.tcl [list SIGNOFF_DIR $dir SIGNOFF_PROCESS $process]]
}

# One run folder is written once and copied for every case that spoils it
set loop_good_run [scratch loop_post_good]
loop_write_pair $loop_good_run 1 $loop_pm_above
loop_write_pair $loop_good_run 2 $loop_three_poles
loop_write_pair $loop_good_run 3 $loop_two_poles
loop_write_pair $loop_good_run 4 $loop_pm_below

proc loop_run {name} {
    set dir [scratch $name]
    foreach path [glob [file join $::loop_good_run loop*.txt]] {
        file copy $path $dir
    }
    return $dir
}

proc loop_expect_failed_post {dir process pattern} {
    lassign [loop_post $dir $process] status stdout stderr
    if {$status == 0} {
        error "exit status 0, want non-zero"
    }
    if {[regexp -line {=} $stdout]} {
        error "figure lines printed: $stdout"
    }
    if {![string match $pattern $stderr]} {
        error "unclear message: $stderr"
    }
}

test "stage loop post: four good stages give the twenty figures" {
    lassign [loop_post $::loop_good_run tt] status stdout stderr
    expect_equal $status 0 "exit status"
    expect_equal $stderr "" "standard error"

    set stages {}
    set want {}
    foreach k {1 2 3 4} {
        set margins [loop_stage_margins $::loop_good_run $k]
        lappend stages $margins
        lappend want [format "stage%d_dc_db = %.6g" $k [dict get $margins dc_db]] \
            [format "stage%d_fc_khz = %.6g" $k [expr {[dict get $margins fc_hz] / 1e3}]] \
            [format "stage%d_pm_deg = %.6g" $k [dict get $margins pm_deg]] \
            [format "stage%d_gm_db = %.6g" $k [dict get $margins gm_db]]
    }
    set least [loop::least $stages]
    lappend want [format "dc_db = %.6g" [dict get $least dc_db]] \
        [format "fc_khz = %.6g" [expr {[dict get $least fc_hz] / 1e3}]] \
        [format "pm_deg = %.6g" [dict get $least pm_deg]] \
        [format "gm_db = %.6g" [dict get $least gm_db]]
    expect_equal $stdout [join $want \n] output

    # the figures against the shapes written
    set figures {}
    foreach line [split $stdout \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            error "unexpected line: $line"
        }
        dict set figures $name $value
    }
    expect_equal [dict size $figures] 20 figures
    expect_near [dict get $figures stage1_pm_deg] 45.5 0.2 stage1_pm_deg
    expect_near [dict get $figures stage4_pm_deg] 44.5 0.2 stage4_pm_deg
    expect_near [dict get $figures stage2_gm_db] 6.0206 0.1 stage2_gm_db
    expect_near [dict get $figures stage3_dc_db] 40.0 1e-4 stage3_dc_db
    expect_equal [dict get $figures pm_deg] [dict get $figures stage2_pm_deg] pm_deg
    expect_equal [dict get $figures gm_db] [dict get $figures stage2_gm_db] gm_db
    expect_equal [dict get $figures dc_db] [dict get $figures stage2_dc_db] dc_db
    expect_equal [dict get $figures fc_khz] [dict get $figures stage3_fc_khz] fc_khz
}

foreach process {ss ff sf fs} {
    test "stage loop post: process $process is taken" [list apply {{process} {
        lassign [loop_post $::loop_good_run $process] status stdout stderr
        expect_equal $status 0 "exit status"
        expect_equal [llength [split $stdout \n]] 20 "figure lines"
    }} $process]
}

foreach file {loop1_v.txt loop3_i.txt loop4_v.txt} {
    test "stage loop post: a missing $file fails with no figures" [list apply {{file} {
        set dir [loop_run loop_post_missing]
        file delete [file join $dir $file]
        loop_expect_failed_post $dir tt "loop: the table *$file does not exist"
    }} $file]
}

test "stage loop post: a garbled table fails with no figures" {
    set dir [loop_run loop_post_garbled]
    file copy -force [loop_case word] [file join $dir loop2_v.txt]
    loop_expect_failed_post $dir tt "loop: *loop2_v.txt line 4: \"failed\" is not a finite number"
}

test "stage loop post: a stage that never crosses unity fails with no figures" {
    set dir [loop_run loop_post_no_crossing]
    loop_write_pair $dir 3 {loop_rational 0.5 {} 1e3}
    loop_expect_failed_post $dir tt \
        "stage_loop_post: stage 3 (*loop3_v.txt, *loop3_i.txt): loop: |T| stays below unity*"
}

test "stage loop post: tables of one stage at different frequencies fail with no figures" {
    set dir [loop_run loop_post_frequencies]
    loop_shift_frequency [file join $dir loop4_i.txt] 300 1e-6
    loop_expect_failed_post $dir tt "loop: row 301 is at * Hz in *loop4_v.txt but * Hz in *loop4_i.txt"
}

foreach {case dir process pattern} {
    no_process     good ""  "stage_loop_post: SIGNOFF_PROCESS is not set"
    wrong_process  good zz  "stage_loop_post: SIGNOFF_PROCESS \"zz\" is not one of tt ss ff sf fs"
    upper_case     good TT  "stage_loop_post: SIGNOFF_PROCESS \"TT\" is not one of tt ss ff sf fs"
    no_dir         ""   tt  "stage_loop_post: SIGNOFF_DIR is not set"
} {
    test "stage loop post: a bad environment fails with no figures ($case)" \
            [list apply {{dir process pattern} {
        if {$dir eq "good"} {
            set dir $::loop_good_run
        }
        loop_expect_failed_post $dir $process $pattern
    }} $dir $process $pattern]
}
