#!/bin/bash
# Runs one compensation at the study's points: run.sh NAME "SIZES OVERRIDES" [loop|ramp]
# Writes NAME.txt: the least phase and gain margin per stage (loop), or Vref's end value and ripple (ramp)
set -u
here=$(cd "$(dirname "$0")" && pwd); root=$here/../..
name=$1; overrides=$2; kind=${3:-loop}
out=$root/build/studies/stage_loop/$name; mkdir -p "$out"; cd "$out" || exit 1

# the kit's spinit, on one thread
. "$here/../../tools/kitmode.sh"
kit_spiceinit "$out" || exit 1

points="tt:27:1.1 tt:-40:1.1 tt:125:1.1 ss:-40:1.1 ss:125:1.1 ff:-40:1.3 ff:125:1.3 sf:-40:1.1 sf:125:1.1 fs:-40:1.1 fs:125:1.3"
for point in $points; do
    IFS=: read -r corner temp vdd <<< "$point"
    tag=${corner}_${temp}_${vdd/./p}
    tclsh "$here/${kind}_deck.tcl" "$tag" "$corner" "$vdd" "$temp" "$overrides" || exit 1
    echo "$tag"
done | xargs -P "${WORKERS:-4}" -I@ sh -c 'ngspice -b @.sp > @.log 2>&1 || echo "@ failed"'
for point in $points; do
    IFS=: read -r corner temp vdd <<< "$point"
    tag=${corner}_${temp}_${vdd/./p}
    if [ "$kind" = loop ]; then
        line=$(tclsh "$here/margins.tcl" "$tag") || line="no margins"
    else
        line=$(grep -E '^(vref_end|vref_pp) ' "$tag.log" | awk '{printf "%s = %s  ", $1, $3}')
    fi
    echo "$corner $temp degC $vdd V: $line"
done | tee "$here/results/$name.txt"
