#!/usr/bin/env tclsh
# Second figures for the ctat and startup benches: numpy exponents, and hand differences of operating points

source [file join [file dirname [file normalize [info script]]] deck.tcl]
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
set out [file join $root build studies ctat hand]
file mkdir $out

# A bench deck with its corner, supply and temperature filled in, as signoff would
proc prepare {bench corner vdd temp name {edit {}}} {
    global root out
    set handle [open [file join $root benches rk_blocks $bench.spice]]
    set text [read $handle]
    close $handle
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![regsub -line {^\.lib .*$} $text ".lib $library $corner\n.param vdd=$vdd\n.temp $temp\n.options seed=1" text]} {
        error "hand_checks: $bench has no .lib line"
    }
    regsub -all -line {^\.include cells/} $text ".include $root/cells/" text
    foreach {from to} $edit {
        if {![regsub -line $from $text $to text]} {
            error "hand_checks: no line matches $from in $bench"
        }
    }
    set folder [file join $out $name]
    run_in_folder $folder $text
    return $folder
}

proc figure {folder name} {
    set handle [open [file join $folder run.log]]
    set text [read $handle]
    close $handle
    if {![regexp -line "^$name = (\\S+)" $text -> value] || ![string is double -strict $value]} {
        error "hand_checks: no $name in $folder/run.log"
    }
    return $value
}

# The operating point alone, printing the chain unit's current
set only_op {{^dc vdd .*$} {quit} {^op$} {op
let unit_a = i(vunit)
echo "unit = $\&unit_a"}}

foreach {corner vdd temp} {tt 1.2 27 ss 1.1 -40} {
    set tag ${corner}_${vdd}_$temp

    # law: Tcl fit of the bench sweep against numpy
    set folder [prepare ctat $corner $vdd $temp law_$tag]
    set tcl [law::sweep_exponents [file join $folder ctat_law.txt]]
    set numpy [exec $python [file join $here recheck_law.py] [file join $folder ctat_law.txt]]
    regexp {law_cold = (\S+)} $numpy -> numpy_cold
    regexp {law_hot = (\S+)} $numpy -> numpy_hot
    puts [format "%-16s law cold %.4f (Tcl) %.4f (numpy), hot %.4f (Tcl) %.4f (numpy)" $tag \
        [dict get $tcl cold] $numpy_cold [dict get $tcl hot] $numpy_hot]

    # line: the bench's figure against two separate operating points
    set bench [law::line_pct_per_v {*}[join [law::read_table [file join $folder ctat_line.txt] 2]]]
    set low [figure [prepare ctat $corner 1.1 $temp low_$tag $only_op] unit]
    set high [figure [prepare ctat $corner 1.3 $temp high_$tag $only_op] unit]
    set hand [expr {100 * abs($high - $low) / (($high + $low) / 2) / 0.2}]
    puts [format "%-16s line %.4f %%/V (bench), %.4f %%/V (two operating points)" $tag $bench $hand]

    # VREF sensitivity: two operating points at 0.57 and 0.63 V
    set bench [law::sensitivity {*}[join [law::read_table [file join $folder ctat_vref.txt] 2]]]
    set lower [figure [prepare ctat $corner $vdd $temp vlow_$tag [concat $only_op {{^\.param vref=0.6$} {.param vref=0.57}}]] unit]
    set upper [figure [prepare ctat $corner $vdd $temp vhigh_$tag [concat $only_op {{^\.param vref=0.6$} {.param vref=0.63}}]] unit]
    set hand [expr {abs(log($upper / $lower)) / 0.06}]
    puts [format "%-16s vref_sens %.3g /V (bench), %.3g /V (two operating points)" $tag $bench $hand]

    # start-up: the figure against a separate operating point of the same circuit
    set folder [prepare startup $corner $vdd $temp startup_$tag]
    set error [figure $folder core_error_pct]
    set op [figure [prepare startup $corner $vdd $temp startup_op_$tag \
        {{^tran .*$} {quit} {^let core_op = i\(vunit\)$} {let core_op = i(vunit)
echo "unit = $\&core_op"}}] unit]
    set handle [open [file join $folder run.log]]
    regexp -line {^core_100\s+=\s+(\S+)} [read $handle] -> at_100
    close $handle
    puts [format "%-16s start-up error %.4g %% (bench), %.4g %% (tran at 100 us %.5g A against a separate op %.5g A)" \
        $tag $error [expr {100 * abs($at_100 - $op) / abs($op)}] $at_100 $op]
}
