#!/usr/bin/env bash
# Schematic to cell netlist with xschem, and the netlist's checks (--check runs them alone)

set -u -o pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

fail() {
    echo "export_netlist: $*" >&2
    exit 1
}

# The checks, in Tcl so that they read the symbol and the cell table as the writer does
read -r -d '' checker <<'TCL'
lassign $argv mode netlist cell root

proc fail {message} {
    puts stderr "export_netlist: $message"
    exit 1
}

proc read_text {path} {
    if {[catch {open $path} handle]} {
        fail "cannot read $path"
    }
    set text [read $handle]
    close $handle
    return $text
}

# The cell's plan, from its line in the cell table
proc cell_plan {root cell} {
    if {[catch {source [file join $root renkit renkit.tcl]} message]} {
        fail "cannot read renkit/renkit.tcl: $message"
    }
    if {[catch {source [file join $root renkit cells.tcl]} message]} {
        fail "cannot read renkit/cells.tcl: $message"
    }
    if {![dict exists $renkit_cells $cell]} {
        # A schematic drawn from our cells (rk_ptat_stage) has no plan, only a symbol of its name
        if {[file exists [file join $root xschem $cell.sym]]} {
            return [dict create cell $cell symbol $cell]
        }
        fail "$cell is not a cell of renkit/cells.tcl"
    }
    set spec [dict get $renkit_cells $cell]
    if {[catch {renkit::[lindex $spec 0]_plan [concat [lrange $spec 1 end] [list -name $cell]]} plan]} {
        fail "the plan of $cell fails: $plan"
    }
    return $plan
}

# Symbol pin order, from the symbol that the cell's plan names
proc symbol_pins {root plan} {
    set name [dict get $plan symbol]
    set symbol [file join $root xschem $name.sym]
    if {![file exists $symbol]} {
        fail "no symbol xschem/$name.sym for [dict get $plan cell]"
    }
    set pins {}
    foreach line [split [read_text $symbol] \n] {
        if {[regexp {^B 5 .*\{.*\mname=([^\s\}]+)} $line -> pin]} {
            lappend pins $pin
        }
    }
    if {![llength $pins]} {
        fail "xschem/$name.sym has no pins"
    }
    return $pins
}

# Continuation lines joined, each with the number of its first line
proc logical_lines {text} {
    set result {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string index $line 0] eq "+" && [llength $result]} {
            lset result end 1 "[lindex $result end 1] [string range $line 1 end]"
        } else {
            lappend result [list $number $line]
        }
    }
    return $result
}

proc check {netlist cell root} {
    set plan [cell_plan $root $cell]
    set want [symbol_pins $root $plan]
    set defined {}
    set found 0
    set inside {}
    set instances 0
    set others {}
    set uses {}
    set outside 0
    foreach entry [logical_lines [read_text $netlist]] {
        lassign $entry number line
        set line [string trim [regsub -all {\s*=\s*} $line =]]
        set where "$netlist line $number"
        if {$line eq ""} continue
        if {[string index $line 0] eq "*"} {
            if {[string match -nocase "*is missing*" $line]} {
                fail "$where: xschem could not find a symbol ($line)"
            }
            if {[regexp {^\*\* s[cy][hm]_path: /} $line]} {
                fail "$where: absolute path, which differs between clones ($line)"
            }
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        switch -glob -- $first {
            .subckt {
                set name [lindex $words 1]
                if {$inside ne ""} {
                    fail "$where: .subckt $name inside .subckt $inside"
                }
                set inside $name
                lappend defined [string tolower $name]
                if {$name ne $cell} {
                    lappend others $name
                    continue
                }
                incr found
                set pins {}
                foreach word [lrange $words 2 end] {
                    if {[string first = $word] < 0} {lappend pins $word}
                }
            }
            .ends {
                if {$inside eq ""} {
                    fail "$where: .ends without .subckt"
                }
                set inside {}
            }
            .end - .include - .lib - .param - .global - .option - .options {}
            .* {
                fail "$where: unexpected control line \"$line\""
            }
            x* {
                if {$inside eq $cell} {incr instances}
                if {$inside eq ""} {incr outside}
                set positional {}
                set multiplier 0
                foreach word [lrange $words 1 end] {
                    if {[string first = $word] < 0} {
                        lappend positional $word
                    } elseif {[string tolower [lindex [split $word =] 0]] eq "m"} {
                        set multiplier 1
                    }
                }
                set subcircuit [lindex $positional end]
                lappend uses [list $where [lindex $words 0] $subcircuit $multiplier]
            }
            [a-z]* {
                if {$inside eq $cell} {incr instances}
                if {$inside eq ""} {incr outside}
            }
            default {
                fail "$where: unparsed line \"$line\""
            }
        }
    }
    if {$inside ne ""} {
        fail "$netlist: .subckt $inside has no .ends"
    }

    # Exactly one definition of the cell, in the symbol's pin order
    if {$found == 0} {
        if {[llength $others]} {
            fail "$netlist: no .subckt $cell line (it defines [join $others {, }])"
        }
        fail "$netlist: no .subckt $cell line; xschem must run with top_is_subckt and lvs_netlist set"
    }
    if {$found > 1} {
        fail "$netlist: .subckt $cell is defined $found times"
    }
    if {$pins ne $want} {
        fail "$netlist: .subckt $cell pins are \"$pins\", the symbol's order is \"$want\""
    }
    if {$instances == 0} {
        fail "$netlist: .subckt $cell holds no instance"
    }
    if {$outside} {
        fail "$netlist: $outside instance lines outside any .subckt, which a bench would place at its top level"
    }

    # The kit's LVS format puts m= on its devices. Our own subcircuits must repeat the instance.
    foreach use $uses {
        lassign $use where name subcircuit multiplier
        if {!$multiplier} continue
        set kit [string match -nocase sky130_fd_pr__* $subcircuit]
        if {!$kit || [string tolower $subcircuit] in $defined} {
            fail "$where: $name carries m= on $subcircuit, which is not a kit device; repeat the instance"
        }
    }
}

# xschem's first line holds the schematic's absolute path. Paths are written from the folder
# that holds the schematic's xschem folder, so a copy exported under build/views reads the same.
proc tidy {netlist cell root schematic} {
    set lines [split [read_text $netlist] \n]
    set prefix [file dirname [file dirname [file normalize $schematic]]]/
    set result [list "** Generated by tools/export_netlist.sh from [string map [list $prefix {}] [file normalize $schematic]] with xschem; do not edit"]
    foreach line $lines {
        if {[regexp {^(\*\* s[cy][hm]_path: )(.*)$} $line -> label path]} {
            set path [file normalize $path]
            if {[string first $prefix $path] != 0} {
                fail "$netlist: $path is outside the schematic's tree"
            }
            set line $label[string range $path [string length $prefix] end]
        }
        lappend result $line
    }
    set handle [open $netlist w]
    puts -nonewline $handle [join $result \n]
    close $handle
}

switch -- $mode {
    check {check $netlist $cell $root}
    tidy {tidy $netlist $cell $root [lindex $argv 4]}
    default {fail "internal error, mode $mode"}
}
TCL

run_checker() {
    tclsh /dev/stdin "$@" <<<"$checker"
}

# Check only
if [[ ${1:-} == --check ]]; then
    [[ $# -eq 3 ]] || fail "usage: tools/export_netlist.sh --check NETLIST CELL"
    [[ -f $2 ]] || fail "no netlist $2"
    run_checker check "$2" "$3" "$root"
    exit
fi

[[ $# -eq 3 ]] || fail "usage: tools/export_netlist.sh SCH CELL OUT"
schematic=$1
cell=$2
out=$3
rm -f "$out"
[[ -f $schematic ]] || fail "no schematic $schematic"
command -v xschem >/dev/null || fail "xschem is not on the PATH"
command -v tclsh >/dev/null || fail "tclsh is not on the PATH"

mkdir -p "$HOME/.xschem" "$root/build/export"
work=$(mktemp -d "$root/build/export/$cell.XXXXXX") || fail "cannot make a scratch folder"
trap 'rm -rf "$work"' EXIT

# Run from the scratch folder, because xschem leaves files in its working folder
schematic=$(cd "$(dirname "$schematic")" && pwd)/$(basename "$schematic")
if ! (cd "$work" && timeout 120 xschem --rcfile "$root/xschem/xschemrc" -n -s -q -x \
        -o "$work" -N "$cell.spice" \
        --tcl 'set top_is_subckt 1; set lvs_netlist 1; set undo_type memory' \
        "$schematic" >"$work/xschem.log" 2>&1); then
    cat "$work/xschem.log" >&2
    fail "xschem failed on $schematic"
fi
[[ -s $work/$cell.spice ]] || { cat "$work/xschem.log" >&2; fail "xschem wrote no netlist for $schematic"; }

run_checker tidy "$work/$cell.spice" "$cell" "$root" "$schematic" || exit 1
run_checker check "$work/$cell.spice" "$cell" "$root" || exit 1
mkdir -p "$(dirname "$out")"
cp "$work/$cell.spice" "$out.tmp" && mv "$out.tmp" "$out" || fail "cannot write $out"
