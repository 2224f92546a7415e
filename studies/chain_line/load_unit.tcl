#!/usr/bin/env tclsh
# Current of a copy under a bias diode (50 nA; 8/8 um, or the W/L given with -diode) at 27 degC,
# 1.1 V, its drain at 0.5 V, as a ratio to the diode's, at tt, fs and sf, for the units named on
# the command line (W/L in um, default 4/4 4/5 4/5.5 4/6 8/8)
source [file join [file dirname [file normalize [info script]]] .. .. tools kitmode.tcl]
set diode 8/8
if {[lindex $argv 0] eq "-diode"} {
    set diode [lindex $argv 1]
    set argv [lrange $argv 2 end]
}
lassign [split $diode /] diode_w diode_l
set units [expr {[llength $argv] ? $argv : {4/4 4/5 4/5.5 4/6 8/8}}]
set folder [file join [file dirname [file normalize [info script]]] .. .. build studies chain_line load_unit]
file mkdir $folder
kitmode::spiceinit $folder sky130A {"set num_threads=1"}
puts "unit under the $diode um diode  [join {tt fs sf} {  }]"
set rows {}
foreach corner {tt fs sf} {
    set lines [list "load unit ratio" ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $corner" \
        ".temp 27" "Vdd vdd 0 1.1" "Ib b 0 50n" "Xd b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=$diode_w l=$diode_l"]
    set prints {}
    foreach unit $units index [lsearch -all $units *] {
        lassign [split $unit /] w l
        lappend lines "V$index vdd s$index 0" "X$index o$index b s$index vdd sky130_fd_pr__pfet_01v8_lvt w=$w l=$l" \
            "Vo$index o$index 0 0.5"
        lappend prints "i(v$index)/50n"
    }
    lappend lines .control "set num_threads=1" op "print [join $prints { }]" .endc .end
    set path [file join $folder $corner.sp]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    # ngspice runs in the caller's folder and finds the kit's spinit through SPICE_USERINIT_DIR
    set log [exec env SPICE_USERINIT_DIR=$folder ngspice -b $path 2>@1]
    foreach index [lsearch -all $units *] {
        if {![regexp -line "^i\\(v$index\\)/50n\\s*=\\s*(\\S+)" $log -> ratio]} {
            error "load_unit: no ratio for [lindex $units $index] at $corner"
        }
        dict lappend rows [lindex $units $index] [format %.3f $ratio]
    }
}
dict for {unit ratios} $rows {
    puts "$unit  [join $ratios {  }]"
}
