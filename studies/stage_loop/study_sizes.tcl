# Arguments of the study decks: TAG CORNER VDD TEMP and {sizes path value ...}, where a value of
# none removes the part. Sets root, sizes, tag, corner, vdd and temp.
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root sizing lib chain.tcl]
source [file join $root sizing sizes.tcl]
lassign $argv tag corner vdd temp overrides
foreach {path value} $overrides {
    if {$value eq "none"} {
        dict unset sizes {*}$path
    } else {
        dict set sizes {*}$path $value
    }
}
