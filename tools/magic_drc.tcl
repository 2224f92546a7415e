# Magic batch: full DRC of the .mag files named after this script, one line a rule
set files [lrange $argv [expr {[lsearch -glob $argv *magic_drc.tcl] + 1}] end]
drc style drc(full)
foreach file $files {
    load $file -silent
    select top cell
    drc catchup
    drc check
    drc catchup
    set count [drc listall count]
    puts "DRC $file: $count"
    foreach {why boxes} [drc listall why] {
        puts "  $why: [llength $boxes] at [lrange $boxes 0 1]"
    }
}
quit -noprompt
