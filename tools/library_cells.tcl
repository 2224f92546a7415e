#!/usr/bin/env tclsh
# Prints the cells of a sign-off configuration's [library] table, one a line

proc fail {message} {
    puts stderr "library_cells: $message"
    exit 1
}

if {[llength $argv] != 1} {
    fail "usage: library_cells.tcl CONFIG.toml"
}
set path [lindex $argv 0]
if {![file isfile $path]} {
    fail "no file $path"
}
set handle [open $path]
set text [read $handle]
close $handle

# the [library] table runs to the next table header
if {![regexp -indices -line {^\[library\]\s*$} $text found]} {
    fail "$path has no \[library\] table"
}
set body [string range $text [expr {[lindex $found 1] + 1}] end]
if {[regexp -indices -line {^\[} $body next]} {
    set body [string range $body 0 [expr {[lindex $next 0] - 1}]]
}
if {![regexp {(?:^|\n)\s*cells\s*=\s*\[([^\]]*)\]} $body -> items]} {
    fail "$path: \[library\] has no closed cells = \[...\] list"
}

set cells {}
foreach item [split $items ,] {
    regsub -all {#[^\n]*} $item {} item
    set item [string trim $item]
    if {$item eq ""} continue
    if {![regexp {^"([A-Za-z_][A-Za-z0-9_]*)"$} $item -> name]} {
        fail "$path: cannot read cell entry $item"
    }
    lappend cells $name
}
if {![llength $cells]} {
    fail "$path: \[library\] lists no cells"
}
puts [join $cells \n]
