# Renkit: loads the shared library and every generator. The library's drawing procs call Magic,
# but only when a cell is drawn, so plans and checks run in plain tclsh too.

namespace eval renkit {
    variable home [file dirname [file normalize [info script]]]
}

# A generator is any other Tcl file here, one generator a file
apply {{home} {
    foreach part {rules args planner draw route} {
        uplevel #0 [list source [file join $home lib $part.tcl]]
    }
    foreach path [lsort [glob -directory $home *.tcl]] {
        if {[file tail $path] ni {renkit.tcl build.tcl cells.tcl}} {
            uplevel #0 [list source $path]
        }
    }
}} $renkit::home
