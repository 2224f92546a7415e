# Schematic views of the Renkit cells and the netlist export check

source renkit/renkit.tcl
source renkit/cells.tcl
source tools/kitmode.tcl

proc views_check {case {cell rk_mirror_k2}} {
    exec tools/export_netlist.sh --check tests/cases/views_$case.spice $cell
}

proc views_plan {cell} {
    set spec [dict get $::renkit_cells $cell]
    return [renkit::[lindex $spec 0]_plan [concat [lrange $spec 1 end] [list -name $cell]]]
}

proc views_read {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Kit device lines of a netlist: name, nets, model, W, L
proc views_devices {path} {
    set devices {}
    foreach line [split [views_read $path] \n] {
        if {![regexp {^X(\S+) (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__(\S+) L=(\S+) W=(\S+) nf=1 m=1$} \
                $line -> name drain gate source body model l w]} continue
        lappend devices [list $name [list $drain $gate $source $body] $model $w $l]
    }
    return $devices
}

# Check on existing netlists
test "views: a correct export passes the check" {
    views_check good
}

test "views: pins on a continuation line pass" {
    views_check pins_continued
}

test "views: mult= on an own subcircuit is an ordinary parameter and passes" {
    views_check own_mult
}

foreach {case pattern} {
    no_subckt         "*no .subckt rk_mirror_k2 line*top_is_subckt*"
    other_cell        "*no .subckt rk_mirror_k2 line (it defines rk_mirror_k9_5)*"
    near_name         "*no .subckt rk_mirror_k2 line (it defines rk_mirror_k2x)*"
    upper_name        "*no .subckt rk_mirror_k2 line (it defines RK_MIRROR_K2)*"
    pins_swapped      "*pins are \"IN OUT B S\", the symbol's order is \"IN OUT S B\"*"
    pins_short        "*pins are \"IN OUT S\"*"
    pins_extra        "*pins are \"IN OUT S B VDD\"*"
    own_m             "*XU1 carries m= on rk_unit*"
    own_m_spaced      "*XU1 carries m= on rk_unit*"
    own_m_continued   "*XU1 carries m= on rk_unit*"
    kit_name_own      "*XU1 carries m= on sky130_fd_pr__pfet_01v8*"
    missing_symbol    "*could not find a symbol*"
    no_ends           "*has no .ends*"
    empty             "*holds no instance*"
    twice             "*defined 2 times*"
    garbled           "*unparsed line*"
    unknown_card      "*unexpected control line*"
    absolute_path     "*absolute path*"
    stray_device      "*1 instance lines outside any .subckt*"
} {
    test "views: the check fails on $case" [list expect_error $pattern [list views_check $case]]
}

test "views: the check fails on a missing netlist" {
    expect_error "*no netlist*" {exec tools/export_netlist.sh --check tests/cases/views_none.spice rk_mirror_k2}
}

test "views: the check fails on a cell that is not in the table" {
    expect_error "*nokit_cell is not a cell*" {views_check good nokit_cell}
}

test "views: the check reads the symbol of the cell's generator" {
    expect_error "*the symbol's order is \"GA GB DA DB S B\"*" {views_check pair_with_mirror_pins rk_pair_n8}
}

# Symbols: one for each symbol that a cell's plan names
set symbols {}
foreach cell [dict keys $renkit_cells] {
    dict set symbols [dict get [views_plan $cell] symbol] $cell
}
dict for {symbol cell} $symbols {
    test "views: $symbol.sym pins follow the ports of $cell" [list apply {{symbol cell} {
        set pins {}
        foreach line [split [views_read xschem/$symbol.sym] \n] {
            if {[regexp {^B 5 .*name=(\S+) } $line -> pin]} {lappend pins $pin}
        }
        expect_equal $pins [dict get [views_plan $cell] ports] "symbol pins"
        if {[regexp {m=} [views_read xschem/$symbol.sym]]} {error "the symbol puts m= on the cell"}
    }} $symbol $cell]
}

test "views: a higher-level schematic netlists each symbol as its cell" {
    set dir [scratch views_parent]
    file mkdir $::env(HOME)/.xschem
    exec sh -c "cd $dir && timeout 120 xschem --rcfile [file normalize xschem/xschemrc] -n -s -q -x -o $dir -N parent.spice --tcl 'set top_is_subckt 1; set lvs_netlist 1; set undo_type memory' [file normalize tests/cases/views_parent.sch] >xschem.log 2>&1"
    set lines {}
    foreach line [split [views_read $dir/parent.spice] \n] {
        if {[regexp {^(X|\.subckt)} $line]} {lappend lines $line}
    }
    expect_equal $lines [list ".subckt views_parent" \
        "X1 inp inn outn outp tail vdd rk_pair_n8" \
        "X2 outn outp vss vss rk_mirror_k9_5"] "netlist lines"
}

# Kit device lines of a netlist as {name {net ...} model}
proc views_kit_lines {path} {
    set devices {}
    foreach line [split [views_read $path] \n] {
        if {![regexp {^X} $line]} continue
        set words [regexp -all -inline {\S+} $line]
        set index [lsearch -glob $words sky130_fd_pr__*]
        if {$index < 0} {error "$path: no kit device on \"$line\""}
        lappend devices [list [string range [lindex $words 0] 1 end] [lrange $words 1 $index-1] \
            [string range [lindex $words $index] 14 end]]
    }
    return $devices
}

# Pin names of a kit symbol in the order that xschem netlists them
proc views_kit_pins {symbol} {
    set pins {}
    foreach line [split [views_read $::env(PDK_ROOT)/sky130A/libs.tech/xschem/$symbol] \n] {
        if {[regexp {^B 5 .*\{.*\mname=([^\s\}]+)} $line -> pin]} {lappend pins $pin}
    }
    return $pins
}

# Written schematics. signoff's rebuilt check holds the committed views equal to fresh ones.
foreach cell [dict keys $renkit_cells] {
    test "views: $cell netlists every device of its plan on the plan's nets" [list apply {{cell} {
        set want {}
        foreach row [dict get [views_plan $cell] instances] {
            foreach instance $row {
                lassign $instance name symbol attributes nets
                set ordered {}
                foreach pin [views_kit_pins $symbol] {lappend ordered [dict get $nets $pin]}
                if {![regexp {model=(\S+)} $attributes -> model]} {error "$name has no model"}
                lappend want [list $name $ordered $model]
            }
        }
        expect_equal [lsort -index 0 [views_kit_lines cells/$cell.spice]] [lsort -index 0 $want] "devices"
    }} $cell]
}

foreach cell [dict keys $renkit_cells] {
    if {![dict exists [views_plan $cell] units]} continue
    test "views: $cell holds the plan's units and dummies, dummies on the rail" [list apply {{cell} {
        set plan [views_plan $cell]
        set rail [dict get $plan rail]
        set w [renkit::um [dict get $plan w]]
        set l [renkit::um [dict get $plan l]]
        set units {}
        set dummies 0
        foreach device [views_devices cells/$cell.spice] {
            lassign $device name nets model width length
            expect_equal [list $model $width $length] [list [dict get $plan device] $w $l] "$name size"
            if {[string match MD* $name]} {
                incr dummies
                expect_equal $nets [lrepeat 4 $rail] "$name nets"
            } elseif {[regexp {^M(\d+)$} $name -> index]} {
                lappend units [list $index $nets]
            } else {
                error "unexpected device $name"
            }
        }
        set want {}
        set index 0
        foreach nets [dict get $plan units] {
            lappend want [list $index $nets]
            incr index
        }
        expect_equal [lsort -integer -index 0 $units] $want "active units"
        expect_equal $dummies [renkit::dummy_count $plan] "dummies"
        set kit [regexp -all -line {^C \{sky130_fd_pr/} [views_read xschem/$cell.sch]]
        expect_equal $kit [expr {[llength $units] + $dummies}] "kit instances in the schematic"
    }} $cell]
}

# Export failures
test "views: a missing schematic fails and removes the output" {
    set dir [scratch views_missing]
    set out $dir/rk_mirror_k2.spice
    close [open $out w]
    expect_error "*no schematic*" [list exec tools/export_netlist.sh $dir/rk_mirror_k2.sch rk_mirror_k2 $out]
    if {[file exists $out]} {error "$out was left behind"}
}

test "views: a schematic exported under another cell's name fails and removes the output" {
    set dir [scratch views_wrong_cell]
    set out $dir/rk_mirror_k9_5.spice
    close [open $out w]
    expect_error "*no .subckt rk_mirror_k9_5 line (it defines rk_mirror_k2)*" \
        [list exec tools/export_netlist.sh xschem/rk_mirror_k2.sch rk_mirror_k9_5 $out]
    if {[file exists $out]} {error "$out was left behind"}
}

test "views: the writer refuses a cell that is not in the table" {
    expect_error "*no cell nokit_cell*" {exec tclsh xschem/write_schematics.tcl nokit_cell}
}

# The exported netlists with the kit models in ngspice. The pair's two drains must carry the
# whole tail current, which shows that every unit is connected.
test "views: the netlists of the four benched cells simulate in ngspice" {
    set dir [scratch views_ngspice]
    kitmode::spiceinit $dir sky130A {"set num_threads=1" "set rndseed=1"}
    set deck [list "* Operating point of the Renkit cell netlists" \
        ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt"]
    foreach cell [dict keys $::renkit_cells] {
        lappend deck ".include [file normalize cells/$cell.spice]"
    }
    lappend deck {*}{
        "Vdd vdd 0 1.8"
        "Vg g 0 0.6"
        "Xk2 in_k2 out_k2 vdd vdd rk_mirror_k2"
        "Iin_k2 in_k2 0 10u"
        "Vout_k2 out_k2 0 0.9"
        "Xk9 in_k9 out_k9 0 0 rk_mirror_k9_5"
        "Iin_k9 vdd in_k9 10u"
        "Vout_k9 out_k9 0 0.9"
        "Xn40 g g da40 db40 s40 vdd rk_pair_n40"
        "Itail40 vdd s40 10u"
        "Vda40 da40 0 0"
        "Vdb40 db40 0 0"
        "Xn8 g g da8 db8 s8 vdd rk_pair_n8"
        "Itail8 vdd s8 10u"
        "Vda8 da8 0 0"
        "Vdb8 db8 0 0"
        ".control"
        "op"
        "print i(Vout_k2) i(Vout_k9) i(Vda40) i(Vdb40) i(Vda8) i(Vdb8)"
        ".endc"
        ".end"
    }
    set handle [open $dir/op.spice w]
    puts $handle [join $deck \n]
    close $handle
    set log [exec sh -c "cd $dir && timeout 300 ngspice -b op.spice 2>&1"]
    set handle [open $dir/op.log w]
    puts $handle $log
    close $handle
    foreach name {vout_k2 vout_k9 vda40 vdb40 vda8 vdb8} {
        if {![regexp -line "^i\\($name\\) = (\\S+)\$" $log -> current($name)]} {
            error "ngspice printed no i($name), see $dir/op.log"
        }
    }
    expect_near [expr {$current(vda40) + $current(vdb40)}] 10e-6 0.1e-6 "rk_pair_n40 drain currents"
    expect_near [expr {$current(vda8) + $current(vdb8)}] 10e-6 0.1e-6 "rk_pair_n8 drain currents"
    if {$current(vout_k2) <= 0 || $current(vout_k9) >= 0} {
        error "a mirror output current has the wrong sign: $current(vout_k2), $current(vout_k9)"
    }
}
