# Generator calls in Magic for the generator tests: a refusal must give its message and write no cell

# Magic in batch with the kit's rc file, as the Makefile runs it
proc magic_command {} {
    return [list magic -dnull -noconsole -rcfile $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc]
}

proc run_generator {name call} {
    set dir [scratch generators/$name]
    set ::env(RENKIT_CALL) $call
    set ::env(RENKIT_DIR) $dir
    set output [exec {*}[magic_command] [file join $harness::root tests magic_call.tcl] </dev/null 2>@1]
    if {![regexp -line {^RESULT (ok|error) (.*)$} $output -> status message]} {
        error "no RESULT line from Magic: [string range $output end-300 end]"
    }
    return [list $status $message [glob -nocomplain -directory $dir *.mag]]
}

proc expect_refusal {name call pattern} {
    lassign [run_generator $name $call] status message written
    expect_equal $status error "outcome"
    if {![string match -nocase $pattern $message]} {
        error "message \"$message\" does not match \"$pattern\""
    }
    expect_equal $written {} "cells written"
}

if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}

proc with_option {call option value} {
    set index [lsearch -exact $call $option]
    if {$index < 0} {
        return [concat $call [list $option $value]]
    }
    return [lreplace $call $index+1 $index+1 $value]
}

proc without_option {call option} {
    set index [lsearch -exact $call $option]
    return [lreplace $call $index $index+1]
}

