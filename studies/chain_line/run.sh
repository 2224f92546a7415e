#!/bin/bash
# Every run behind attempts.md, on the stage-loop sizing (stage_loop_sizes.tcl); results/ holds
# what each printed. WORKERS sets the ngspice runs at once (default 4).
set -eu
here=$(cd "$(dirname "$0")" && pwd)
cd "$here/../.."
r=$here/results
all="tt ss ff sf fs"

# each path held in turn, bare followers and then with their native cascode, 4/4 um tail unit
tclsh "$here/held.tcl" "$all" 4 4 0 > "$r/held_l4_w4_bare.txt"
tclsh "$here/held.tcl" "$all" 4 4 1 none tails followers > "$r/held_l4_w4_cascode.txt"

# the tail unit, with the follower's cascode
for unit in "4 8" "6 6" "8 4" "8 6" "8 8" "12 12"; do
    set -- $unit
    tclsh "$here/held.tcl" "$all" "$1" "$2" 1 none tails > "$r/held_l$1_w$2_cascode.txt"
done

# AC rejection at both supplies, every corner and temperature
tclsh "$here/psrr.tcl" unit8 "$all" "-40 27 125" "1.1 1.3" tail_l=8 tail_w=8 cascode=1 > "$r/psrr_unit8.txt"
for unit in "4 4" "6 6" "8 8"; do
    set -- $unit
    tclsh "$here/psrr.tcl" pair2_unit$1 "$all" "-40 27 125" "1.1 1.3" tail_l=$1 tail_w=$2 cascode=1 pair_l=2 \
        > "$r/psrr_pair2_unit$1.txt"
done
for current in 40e-9 30e-9 20e-9; do
    tclsh "$here/psrr.tcl" current_$current "sf ss tt" "-40 125" 1.1 tail_l=8 tail_w=8 cascode=1 current=$current \
        > "$r/psrr_current_$current.txt"
done
for replica in one half; do
    tclsh "$here/psrr.tcl" replica_$replica "$all" "-40 27 125" "1.1 1.3" tail_l=8 tail_w=8 cascode=1 replica=$replica \
        > "$r/psrr_replica_$replica.txt"
done

# each copy's share where the rejection is least
for point in "sf -40 1.1" "sf 125 1.1" "tt 27 1.1"; do
    set -- $point
    tclsh "$here/copies.tcl" "$1" "$2" "$3" 8 8 > "$r/copies_$1_$2.txt"
done

# the 4/2 um pair unit with wider mirror and amplifier units, from the sizing's starting sizes
for unit in "4 1" "16 1"; do
    set -- $unit
    tclsh "$here/pair2.tcl" "$1" "$2" 1 > "$r/pair2_mirror_$1_$2.txt"
done

# the stage-loop sizing's own AC rejection, bare followers and 4/4 um unit
tclsh "$here/psrr.tcl" bare "$all" "-40 27 125" "1.1 1.3" tail_l=4 tail_w=4 cascode=0 > "$r/psrr_bare.txt"

# the load unit's and the nulling element's bias copy's current under each bias diode
tclsh "$here/load_unit.tcl" > "$r/load_unit.txt"
tclsh "$here/load_unit.tcl" 2/7 2/10 >> "$r/load_unit.txt"
tclsh "$here/load_unit.tcl" -diode 4/4 4/4 2/7 >> "$r/load_unit.txt"

# the stage loop with the tail unit, the load and the nulling element's bias copy of each
# sizing run
for form in "8 8 8 8 7" "8 8 4 4 7" "8 8 4 5.5 7" "8 8 4 5.5 10" "4 8 4 8 16"; do
    set -- $form
    tclsh "$here/loop.tcl" "$1" "$2" "$3" "$4" "$5" > "$r/loop_tail_$1_$2_load_$3_$4_copy_$5.txt"
done

# the chain after the supply ramp at ss and fs, -40 degC, for three tail units
for unit in "4 4 4 4 7" "4 8 4 8 16" "8 8 4 5.5 10"; do
    set -- $unit
    tclsh "$here/ramp.tcl" "$1" "$2" "$3" "$4" "$5" > "$r/ramp_tail_$1_$2.txt"
done
