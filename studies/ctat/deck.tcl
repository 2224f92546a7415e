# Paths, the law library and the deck runner shared by run.tcl and hand_checks.tcl

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root tools law.tcl]
source [file join $root tools kitmode.tcl]
if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
    set ::env(PDK_ROOT) /opt/pdk
}

# Writes a deck into its own folder and runs ngspice there, in the mode of the kit its .lib
# line loads

proc run_in_folder {folder text} {
    file mkdir $folder
    set kit sky130A
    regexp -line {^\.lib\s+\S+/([^/\s]+)/libs\.tech/combined/} $text -> kit
    kitmode::spiceinit $folder $kit {"set num_threads=1"}
    set handle [open [file join $folder run.sp] w]
    puts -nonewline $handle $text
    close $handle
    set olddir [pwd]
    cd $folder
    set failed [catch {exec ngspice -b run.sp > run.log 2>@1}]
    cd $olddir
    if {$failed} {
        error "ngspice failed in $folder, see run.log there"
    }
}
