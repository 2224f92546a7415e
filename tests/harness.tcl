# Test harness: each test file calls "test NAME BODY"; BODY passes unless it raises an error.

namespace eval harness {
    variable passed 0
    variable failed 0
    variable misses {}
    variable missed {}
    variable unexpected {}
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

proc harness::load_misses {path} {
    variable misses
    if {![file exists $path]} return
    set handle [open $path]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend misses [lindex $line 0]
    }
    close $handle
}

proc test {name body} {
    set start [clock milliseconds]
    set code [catch {uplevel #0 $body} message]
    set seconds [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]]
    if {$code == 0 || $code == 2} {
        incr harness::passed
        puts "PASS  $name ($seconds s)"
        if {$name in $harness::misses} {
            lappend harness::unexpected $name
        }
    } else {
        incr harness::failed
        set first [lindex [split $message \n] 0]
        if {$name in $harness::misses} {
            lappend harness::missed $name
            puts "MISS  $name: $first (listed in tests/misses)"
        } else {
            puts "FAIL  $name: $first"
        }
    }
}

# Assertions
proc expect_equal {got want {what value}} {
    if {$got ne $want} {
        error "$what: got \"$got\", want \"$want\""
    }
}

proc expect_error {pattern body} {
    if {![catch {uplevel 1 $body} message]} {
        error "expected an error matching \"$pattern\", but it passed"
    }
    if {![string match -nocase $pattern $message]} {
        error "error \"$message\" does not match \"$pattern\""
    }
    return $message
}

proc expect_near {got want tolerance {what value}} {
    if {![string is double -strict $got] || abs($got - $want) > $tolerance} {
        error "$what: got $got, want $want within $tolerance"
    }
}

# A fresh scratch folder under build/tests
# The Python that has numpy and the klayout module: PYTHON_EXE where it is set, else python3
proc python_exe {} {
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
        return $::env(PYTHON_EXE)
    }
    return python3
}

proc scratch {name} {
    set dir [file join $harness::root build tests $name]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

# Runs a bench post script with the SIGNOFF_* variables of VARS set (an empty value leaves one
# unset) and its command-line ARGUMENTS, and returns {status stdout stderr}
proc run_post {script vars {arguments {}}} {
    set out [file join [scratch [file rootname [file tail $script]]_output] out.txt]
    set err [file join [file dirname $out] err.txt]
    set saved [array get ::env SIGNOFF_*]
    foreach {name value} $vars {
        unset -nocomplain ::env($name)
        if {$value ne ""} {
            set ::env($name) $value
        }
    }
    set code [catch {exec tclsh $script {*}$arguments >$out 2>$err} message options]
    foreach {name value} $vars {
        unset -nocomplain ::env($name)
    }
    array set ::env $saved

    set status 0
    if {$code} {
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            error "[file tail $script] did not run: $message"
        }
        set status [lindex [dict get $options -errorcode] end]
    }
    set handle [open $out]
    set stdout [read -nonewline $handle]
    close $handle
    set handle [open $err]
    set stderr [read -nonewline $handle]
    close $handle
    return [list $status $stdout $stderr]
}
