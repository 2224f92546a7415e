# Renkit: loads the shared library and every generator. The library's drawing procs call Magic,
# but only when a cell is drawn, so plans and checks run in plain tclsh too.

namespace eval renkit {
    variable home [file dirname [file normalize [info script]]]
}

foreach part {rules args planner draw route} {
    source [file join $renkit::home lib $part.tcl]
}

# A generator is any other Tcl file here, one generator a file
foreach file [lsort [glob -directory $renkit::home *.tcl]] {
    if {[file tail $file] in {renkit.tcl build.tcl cells.tcl}} continue
    source $file
}
unset file part
