#!/usr/bin/env tclsh
# Prints the names of the cells in renkit/cells.tcl, one a line
source [file join [file dirname [info script]] .. renkit cells.tcl]
foreach {name spec} $renkit_cells {
    puts $name
}
