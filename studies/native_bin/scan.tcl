#!/usr/bin/env tclsh
# The chain's least headroom margins against the native cascode's size, in the kit's mode

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
source [file join $root sizing chain.tcl]

set sizes_file [file join $root sizing sizes.tcl]
if {![file readable $sizes_file]} {
    puts stderr "scan: no readable sizes file $sizes_file"
    exit 1
}
source $sizes_file
set sizing::workers [expr {[llength $argv] ? [lindex $argv 0] : 4}]
set corners {tt ss ff sf fs}
set folder [file join $root build studies native_bin]
set after [dict get $sizes chain subtract_after]
set devices {stage1.amplifier stage2.amplifier stage3.amplifier stage4.amplifier
    stage1.cascode stage2.cascode stage3.cascode stage4.cascode}

# each native size on the stage and on the subtract followers alike
set results {}
foreach {w l} {4 0.55 4 0.58 4 0.59 3 0.59 4 0.62 4 0.65} {
    set variant $sizes
    foreach path {{stage cascode} {addsub cascode}} {
        dict set variant {*}$path w $w
        dict set variant {*}$path l $l
    }
    foreach vdd {1.1 1.3} {
        set runs [sizing::chain_runs [file join $folder w${w}_l${l} $vdd] sky130A $corners $vdd [list $variant]]
        dict for {name by_corner} $runs {
            dict for {corner evaluation} $by_corner {
                set table [chain::read_sweep [dict get $evaluation data] $variant]
                set margins [chain::margins $table $vdd $after amplifier [chain::cascoded $variant]]
                set temps [dict get $table temp-sweep]
                foreach device $devices {
                    set values [dict get $margins $device]
                    set least [tcl::mathfunc::min {*}$values]
                    set kind [lindex [split $device .] 1]
                    set key $w/$l,$kind
                    if {![dict exists $results $key] || $least < [lindex [dict get $results $key] 0]} {
                        dict set results $key [list $least $device $corner $vdd [lindex $temps [lsearch -exact $values $least]]]
                    }
                }
            }
        }
    }
}

set lines [list "| native W/L (um) | least amplifier margin (mV) | where | least cascode margin (mV) | where |" \
    "|---|---|---|---|---|"]
foreach {w l} {4 0.55 4 0.58 4 0.59 3 0.59 4 0.62 4 0.65} {
    set row "| $w/$l"
    foreach kind {amplifier cascode} {
        lassign [dict get $results $w/$l,$kind] least device corner vdd temp
        append row " | [format %.0f [expr {1000 * $least}]] | $device, $corner, $vdd V, $temp °C"
    }
    lappend lines "$row |"
}
set handle [open [file join $here results.md] w]
puts $handle [join $lines \n]
close $handle
puts [join $lines \n]
