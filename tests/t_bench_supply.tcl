# Every signoff bench takes its supply from the corner: a deck's own .param vdd comes after
# signoff's and wins, so the deck would run at that value at every corner

# The .param line of a deck that sets vdd, or "" when none does
proc bench_vdd_line {text} {
    if {[regexp -line -nocase {^\s*\.param\s+(?:.*\s)?vdd\s*=.*$} $text line]} {
        return [string trim $line]
    }
    return ""
}

set bench_decks [lsort [glob -nocomplain benches/*/*.spice]]

test "bench supply: the benches of both configurations are found" {
    foreach deck {benches/renkit/pair_n40.spice benches/rk_blocks/ctat.spice} {
        if {$deck ni $::bench_decks} {
            error "no $deck among [llength $::bench_decks] decks"
        }
    }
}

foreach deck $bench_decks {
    test "bench supply: [file tail [file dirname $deck]]/[file tail $deck] leaves vdd to signoff" [list apply {{deck} {
        set handle [open $deck]
        set line [bench_vdd_line [read $handle]]
        close $handle
        if {$line ne ""} {
            error "$deck sets \"$line\""
        }
    }} $deck]
}

foreach {case text want} {
    alone {.param vdd=1.2} {.param vdd=1.2}
    among_others {.param ibias=5n vdd = 1.2} {.param ibias=5n vdd = 1.2}
    upper_case {.PARAM VDD=1.1} {.PARAM VDD=1.1}
    other_name {.param vddx=1.2} {}
    no_vdd {.param ibias=5n} {}
    used_not_set {Vdd vdd 0 {vdd}} {}
} {
    test "bench supply: the check on a line with vdd $case" [list apply {{text want} {
        expect_equal [bench_vdd_line "title\n$text\n.end"] $want "line found"
    }} $text $want]
}
