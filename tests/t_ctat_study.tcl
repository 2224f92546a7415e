# Refusals of the CTAT law study runner, and one attempt deck run through it

proc ctat_study {args} {
    set status [catch {exec tclsh studies/ctat/run.tcl {*}$args 2>@1} output]
    return [list $status $output]
}

foreach {case arguments pattern} {
    nokit {-kit nokit} {*no kit nokit*}
    corner {-corners {tt zz}} {*no corner zz*}
    missing_deck {-decks studies/ctat/attempt9_none.sp} {*no deck studies/ctat/attempt9_none.sp*}
    no_decks {-decks {}} {*no deck to run*}
    unknown_option {-fast 1} {*unknown option -fast*}
} {
    test "ctat study: refuses $case" [list apply {{arguments pattern} {
        lassign [ctat_study {*}$arguments] status output
        if {$status == 0} {
            error "the runner passed: $output"
        }
        if {![string match $pattern $output]} {
            error "the message \"$output\" does not match $pattern"
        }
        if {[regexp {cold\s+-?[0-9]} $output]} {
            error "the runner printed an exponent before it stopped"
        }
    }} $arguments $pattern]
}

# A deck whose run writes no sweep stops the runner with its name
test "ctat study: a deck that writes no sweep fails" {
    set folder [scratch ctat_study_empty]
    set deck [file join $folder attempt0_empty.sp]
    set handle [open $deck w]
    puts $handle "* writes nothing\n.lib \$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt\nV1 a 0 1\nR1 a 0 1k\n.end"
    close $handle
    lassign [ctat_study -corners tt -decks $deck] status output
    if {$status == 0 || ![string match {*attempt0_empty at tt gave no sweep*} $output]} {
        error "status $status: $output"
    }
}

test "ctat study: the self-biased attempt runs at tt" {
    lassign [ctat_study -corners tt -decks studies/ctat/attempt4_self_biased.sp] status output
    expect_equal $status 0 "status ($output)"
    if {![regexp {attempt4_self_biased\s+tt\s+cold\s+(\S+)\s+hot\s+(\S+)} $output -> cold hot]} {
        error "no exponents in \"$output\""
    }
    expect_near $cold 1.343 0.01 "cold exponent"
    expect_near $hot 1.461 0.01 "hot exponent"
}
