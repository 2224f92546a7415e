# Running ngspice decks for the sizing scripts, and reading what they print

source [file join [file dirname [info script]] .. .. tools figures.tcl]
source [file join [file dirname [info script]] fit.tcl]
source [file join [file dirname [info script]] .. .. tools kitmode.tcl]

namespace eval sizing {
    variable kit sky130A
    variable workers 2
    variable ngspice ngspice
}

proc sizing::kit_library {kit} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "sizing: PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) $kit libs.tech combined sky130.lib.spice]
    if {![file isfile $path]} {
        error "sizing: no kit $kit under $::env(PDK_ROOT) (looked for $path)"
    }
    return $path
}

# Sections of the combined library, read once per kit
proc sizing::kit_corners {kit} {
    variable corner_cache
    if {[info exists corner_cache($kit)]} {
        return $corner_cache($kit)
    }
    set handle [open [kit_library $kit]]
    set corners {}
    foreach line [split [read $handle] \n] {
        if {[regexp {^\.lib\s+(\w+)\s*$} $line -> corner]} {
            lappend corners $corner
        }
    }
    close $handle
    set corner_cache($kit) $corners
    return $corners
}

proc sizing::check_corners {kit corners} {
    if {![llength $corners]} {
        error "sizing: no corner asked for"
    }
    set known [kit_corners $kit]
    foreach corner $corners {
        if {$corner ni $known} {
            error "sizing: corner $corner does not exist in kit $kit (it has [join $known {, }])"
        }
    }
}

# First lines of every deck. The chain decks often fail plain gmin stepping, so we give it more
# room.
proc sizing::preamble {title kit corner} {
    check_corners $kit [list $corner]
    set library [kit_library $kit]
    return "* $title\n.options reltol=1e-6 seed=1 itl1=1000 gminsteps=100\n.lib $library $corner\n"
}

proc sizing::find_ngspice {} {
    variable ngspice
    if {[auto_execok $ngspice] eq ""} {
        error "sizing: ngspice ($ngspice) is not on PATH"
    }
}

# Writes each deck of JOBS (a dict of name to deck text) into FOLDER and runs them, WORKERS at
# a time. Returns the dict of name to log path; a deck that exits non-zero or whose log reports
# an error stops the whole set.
proc sizing::run_decks {folder jobs} {
    variable workers
    variable ngspice
    find_ngspice
    if {![dict size $jobs]} {
        error "sizing: no decks to run in $folder"
    }
    file mkdir $folder
    # The runs start in the kit's own simulator mode and on one thread. A thread count set in
    # the deck's control block comes after the circuit is set up, and with more threads the
    # same deck took other paths through a transient op from run to run.
    set kit [deck_kit $jobs]
    if {$kit ne ""} {
        kitmode::spiceinit $folder $kit {"set num_threads=1"}
    }
    set names {}
    dict for {name deck} $jobs {
        if {![regexp {^[A-Za-z0-9_.-]+$} $name]} {
            error "sizing: bad deck name \"$name\""
        }
        foreach old [glob -nocomplain -directory $folder $name.*] {
            file delete $old
        }
        set handle [open [file join $folder $name.sp] w]
        puts $handle $deck
        close $handle
        lappend names $name
    }
    set handle [open [file join $folder jobs] w]
    puts $handle [join $names \n]
    close $handle

    # num_threads=1 is set in every deck's control block
    # SPICE_USERINIT_DIR, where it is set, comes ahead of the folder's own .spiceinit
    set script "cd [list $folder] && SPICE_USERINIT_DIR=. xargs -P $workers -I @ sh -c\
        '$ngspice -b @.sp > @.log 2>&1; echo \$? > @.rc' < jobs"
    if {[catch {exec sh -c $script} message]} {
        error "sizing: running the decks in $folder failed: $message"
    }

    set logs {}
    set problems {}
    foreach name $names {
        set log [file join $folder $name.log]
        set rc_path [file join $folder $name.rc]
        if {![file exists $rc_path] || ![file exists $log]} {
            lappend problems "$name did not run"
            continue
        }
        set handle [open $rc_path]
        set rc [string trim [read $handle]]
        close $handle
        if {$rc ne "0"} {
            lappend problems "$name exited with $rc (see $log)"
            continue
        }
        set trouble [log_trouble $log]
        if {$trouble ne ""} {
            lappend problems "$name: $trouble (see $log)"
            continue
        }
        dict set logs $name $log
    }
    if {[llength $problems]} {
        error "sizing: [join $problems {; }]"
    }
    return $logs
}

# The kit whose combined models the decks of JOBS load, or "" where none loads a kit
proc sizing::deck_kit {jobs} {
    set kits {}
    dict for {name deck} $jobs {
        foreach {line root} [regexp -all -line -inline {^\.lib\s+(\S+)/libs\.tech/combined/sky130\.lib\.spice\s} $deck] {
            if {$root ni $kits} {
                lappend kits $root
            }
        }
    }
    if {[llength $kits] > 1} {
        error "sizing: the decks load models from more than one kit ([join $kits {, }])"
    }
    return [file tail [lindex $kits 0]]
}

# The first line of a log that says the run went wrong, or ""
proc sizing::log_trouble {log} {
    set handle [open $log]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error\b|fatal|timestep too small|singular matrix|simulation\(s\) aborted|no such vector|doAnalyses|transient op failed|dc solution failed|could not find|unknown subckt|unable to find definition|is not a valid \w+ instance line} $line]} {
            return [string trim $line]
        }
    }
    return ""
}

# Figures printed as "name = value", through the bench log parser
proc sizing::figures {log names} {
    if {[catch {figures::read $log $names} result]} {
        error "sizing: $result"
    }
    return $result
}

# A wrdata file written with wr_vecnames and wr_singlescale. Returns a dict of column name to
# list of numbers; every name in NAMES must be there and every row must be whole and numeric.
proc sizing::table {path names} {
    if {![file isfile $path]} {
        error "sizing: no output file $path"
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[llength $lines] < 2} {
        error "sizing: $path holds no data rows"
    }
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set columns {}
    foreach name $names {
        set index [lsearch -exact $header $name]
        if {$index < 0} {
            error "sizing: $path has no column $name (it has [join $header {, }])"
        }
        dict set columns $name $index
    }
    set width [llength $header]
    set result {}
    foreach name $names {
        dict set result $name {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "sizing: $path line $row has [llength $fields] fields, want $width"
        }
        dict for {name index} $columns {
            set value [lindex $fields $index]
            if {![regexp $figures::number $value] || ![figures::finite $value]} {
                error "sizing: $path line $row: $name is not a number: \"$value\""
            }
            dict lappend result $name [expr {double($value)}]
        }
    }
    return $result
}

# Options of a script run from the command line: ARGUMENTS over the DEFAULTS dict. A bad or
# unknown option prints the usage and exits 1.
proc sizing::options {script defaults arguments} {
    set usage "usage: tclsh sizing/$script.tcl [join [lmap key [dict keys $defaults] {string cat ?$key VALUE?}] { }]"
    if {[llength $arguments] % 2} {
        puts stderr $usage
        exit 1
    }
    set options $defaults
    foreach {key value} $arguments {
        if {![dict exists $defaults $key]} {
            puts stderr "$script: unknown option $key ([join [dict keys $defaults] {, }])"
            puts stderr $usage
            exit 1
        }
        dict set options $key $value
    }
    if {[dict exists $options -workers]} {
        set sizing::workers [dict get $options -workers]
    }
    return $options
}

# Runs one step from the command line and prints its section, or its error on stderr
proc sizing::run_step {script} {
    if {[catch {uplevel 1 $script} step]} {
        puts stderr $step
        exit 1
    }
    puts [dict get $step section]
}

# A step's own folder under OUT, emptied first so that no old sweep is read
proc sizing::step_folder {out name} {
    set folder [file join $out $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# Runs one deck a corner, named PREFIX_CORNER, from the command prefix DECK called with the corner
proc sizing::run_corners {folder prefix corners deck} {
    set jobs {}
    foreach corner $corners {
        dict set jobs ${prefix}_$corner [{*}$deck $corner]
    }
    return [run_decks $folder $jobs]
}

# A sweep as CSV, sorted by temperature, with the header temp_c,COLUMN
proc sizing::write_sweep {path column temps values} {
    set handle [open $path w]
    puts $handle temp_c,$column
    foreach pair [fit::sweep $temps $values] {
        puts $handle [format %g,%.9g {*}$pair]
    }
    close $handle
    return $path
}
