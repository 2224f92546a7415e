#!/usr/bin/env bash
# Writes the four broken copies of cells/rk_ptat_stage.spice that tests/t_stage_schematic.tcl refuses
set -e
cd "$(dirname "$0")/../.."
source=cells/rk_ptat_stage.spice

write() {
    name=$1 about=$2 edit=$3
    {
        echo "* Test input written by tests/cases/stage_cases.sh: $source with $about"
        tail -n +2 "$source" | sed "$edit"
    } > tests/cases/stage_$name.spice
    if cmp -s <(tail -n +2 "$source") <(tail -n +2 tests/cases/stage_$name.spice); then
        echo "stage_cases.sh: the edit for $name changed nothing" >&2
        exit 1
    fi
}

write amplifier_missing "its first amplifier unit removed" '/^XMamplifier1 /d'
write inputs_swapped "IN and FB swapped on the pair" 's/^Xpair IN FB /Xpair FB IN /'
write cascode_gate "the first cascode's gate on X instead of VSS" 's/^\(XMcascode1 OUT\) VSS X /\1 X X /'
write level_net_renamed "the level copy's first string joined through a net outside the string names" 's/nlevel_1_1/levelmid/g'
