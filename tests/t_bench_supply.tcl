# Every signoff bench takes its supply from the corner: a deck's own .param vdd comes after
# signoff's and wins, so the deck would run at that value at every corner

foreach deck [lsort [glob -nocomplain benches/*/*.spice]] {
    test "bench supply: [file tail [file dirname $deck]]/[file tail $deck] leaves vdd to signoff" [list apply {{deck} {
        set handle [open $deck]
        set text [read $handle]
        close $handle
        if {[regexp -line -nocase {^\s*\.param\s+(?:.*\s)?vdd\s*=.*$} $text line]} {
            error "$deck sets \"[string trim $line]\""
        }
    }} $deck]
}

test "bench supply: the check finds a deck that sets vdd" {
    set folder [scratch bench_supply]
    set path [file join $folder deck.spice]
    set handle [open $path w]
    puts $handle "title\n.param ibias=5n vdd=1.2\n.end"
    close $handle
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp -line -nocase {^\s*\.param\s+(?:.*\s)?vdd\s*=.*$} $text]} {
        error "a .param line that sets vdd among others was not found"
    }
}
