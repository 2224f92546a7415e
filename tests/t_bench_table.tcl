# Bench table: a bad request stops it before the page is rewritten

proc bench_table {args} {
    set page doc/primitive_benches.md
    set before [file mtime $page]
    set code [catch {exec tclsh tools/bench_table.tcl {*}$args 2>@1} output]
    expect_equal [file mtime $page] $before "page time"
    return [list $code $output]
}

test "bench table: an unknown bench fails" {
    lassign [bench_table pair_n41] code output
    expect_equal $code 1 "exit"
    if {![string match "*has no bench pair_n41*" $output]} {error "unclear message: $output"}
}

test "bench table: a bench whose deck is missing fails" {
    lassign [bench_table --config=tests/cases/bench_table_no_deck.toml pair_n8] code output
    expect_equal $code 1 "exit"
    if {![string match "*bench pair_n8: no deck benches/renkit/nokit_pair_n8.spice*" $output]} {error "unclear message: $output"}
}

test "bench table: an unknown option fails" {
    lassign [bench_table --corner tt] code output
    expect_equal $code 1 "exit"
    if {![string match "*usage*" $output]} {error "unclear message: $output"}
}
