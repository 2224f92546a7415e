# Magic batch: calls one generator from the Tcl list in RENKIT_CALL inside RENKIT_DIR and prints
# "RESULT ok PATH" or "RESULT error MESSAGE"
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root renkit renkit.tcl]
snap internal
cd $env(RENKIT_DIR)
set call $env(RENKIT_CALL)
if {[catch {renkit::[lindex $call 0] {*}[lrange $call 1 end]} message]} {
    puts "RESULT error [string map {\n { }} $message]"
} else {
    puts "RESULT ok $message"
}
quit -noprompt
