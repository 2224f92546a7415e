# The kit's ngspice start-up file, copied into a run folder as .spiceinit

namespace eval kitmode {}

# The kit asks for its spinit to be copied beside the decks as .spiceinit. It sets
# ngbehavior=hsa, the mode in which its models were checked and in which signoff runs, so every
# ngspice run of the project starts from it. EXTRA lines follow the kit's own.
proc kitmode::spiceinit {folder {kit sky130A} {extra {}}} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "kitmode: PDK_ROOT is not set"
    }
    set source [file join $::env(PDK_ROOT) $kit libs.tech combined spinit]
    if {![file isfile $source]} {
        error "kitmode: no kit $kit under $::env(PDK_ROOT) (looked for $source)"
    }
    set handle [open $source]
    set text [read $handle]
    close $handle
    if {![regexp -line {^\s*set\s+ngbehavior\s*=\s*hsa\s*$} $text]} {
        error "kitmode: $source does not set ngbehavior=hsa"
    }
    file mkdir $folder
    set handle [open [file join $folder .spiceinit] w]
    puts -nonewline $handle $text
    foreach line $extra {
        puts $handle $line
    }
    close $handle
    return [file join $folder .spiceinit]
}

# Lines of PATH that change the simulator mode, as "line N: text". A configuration may not name
# ngbehavior at all; a deck or script may not unset it or set it to another mode.
proc kitmode::changes {path} {
    if {![file isfile $path]} {
        error "kitmode: no file $path"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set configuration [expr {[file extension $path] eq ".toml"}]
    set found {}
    set number 0
    foreach line $lines {
        incr number
        set text [string trim $line]
        if {$configuration} {
            if {[string index $text 0] ne "#" && [regexp -nocase {ngbehavior} $text]} {
                lappend found "line $number: $text"
            }
        } elseif {[regexp -nocase {\munset\s+ngbehavior\M} $text]
                || ([regexp -nocase {\mset\s+ngbehavior\s*=\s*([A-Za-z]*)} $text -> mode] && $mode ne "hsa")} {
            lappend found "line $number: $text"
        }
    }
    return $found
}

# The project's configurations, decks and scripts under ROOT; build output and the tests, whose
# cases hold deliberate bad examples, are left out
proc kitmode::project_files {root} {
    set found {}
    set folders [list $root]
    while {[llength $folders]} {
        set folder [lindex $folders 0]
        set folders [lrange $folders 1 end]
        foreach path [glob -nocomplain -directory $folder *] {
            set relative [string range $path [string length $root]+1 end]
            if {[file isdirectory $path]} {
                if {$relative ni {build .git tests}} {
                    lappend folders $path
                }
            } elseif {[file extension $path] in {.toml .spice .sp .inc .tcl .sh .py}} {
                lappend found $path
            }
        }
    }
    return [lsort $found]
}
