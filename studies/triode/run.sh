#!/bin/sh
# Triode study: pfet VTH scans, then every attempt deck at the five locked corners
set -e
here=$(cd "$(dirname "$0")" && pwd)
out="$here/../../build/triode_study"
rm -rf "$out"
mkdir -p "$out"
out=$(cd "$out" && pwd)
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"

# the kit's spinit, on one thread
. "$here/../../tools/kitmode.sh"
kit_spiceinit "$out" || exit 1

attempts="attempt1_50k attempt1_200k attempt2_50k attempt2_200k attempt3_50k attempt3_200k"
corners="tt:tt:1.2:27 ss_cold:ss:1.1:-40 ff_hot:ff:1.3:125 sf:sf:1.2:27 fs:fs:1.2:27"

# copy of a deck with its process, VDD, temperature and pfet form set
place() {
    source=$1 target=$2 process=$3 vdd=$4 temp=$5 split=$6
    sed -e "s|^\.lib \(.*sky130\.lib\.spice\) [a-z]*$|.lib \1 $process|" \
        -e "s|^\.param vdd=1\.2$|.param vdd=$vdd|" \
        -e "s|^\.temp .*|.temp $temp|" \
        -e "s|^\.param split=0$|.param split=$split|" \
        "$here/$source" > "$out/$target.sp"
    if ! grep -q "sky130\.lib\.spice $process\$" "$out/$target.sp" ||
        ! grep -qx "\.temp $temp" "$out/$target.sp"; then
        echo "run.sh: $source did not take its corner" >&2
        exit 1
    fi
}

# decks
place vth_scan.sp scan_ss ss 1.2 -40 0
place vth_scan.sp scan_sf sf 1.2 27 0
printf "scan_ss\nscan_sf\n" > "$out/jobs"
for deck in $attempts; do
    for form in fingers split; do
        split=0
        [ $form = split ] && split=1
        for entry in $corners; do
            set -- $(echo $entry | tr : ' ')
            target=${deck}_${form}_$1
            place $deck.sp $target $2 $3 $4 $split
            if ! grep -qx "\.param vdd=$3" "$out/$target.sp" ||
                ! grep -qx "\.param split=$split" "$out/$target.sp"; then
                echo "run.sh: $deck.sp did not take its VDD or pfet form" >&2
                exit 1
            fi
            echo $target >> "$out/jobs"
        done
    done
done

# two ngspice at a time
cd "$out"
xargs -P 2 -I {} sh -c 'ngspice -b {}.sp > {}.log 2>&1' < jobs

# VTH scans
missing=0
grep '^scan ' scan_ss.log > scan_ss.txt || true
grep '^scan ' scan_sf.log > scan_sf.txt || true
if [ "$(wc -l < scan_ss.txt)" -ne 45 ] || [ "$(wc -l < scan_sf.txt)" -ne 45 ]; then
    echo "run.sh: a VTH scan is short, see $out/scan_*.log" >&2
    missing=1
fi
echo "pfet_01v8_lvt VTH (V), source 0.45 V, gate and drain 0 V, well on the source"
printf "%-6s %-4s %-5s %-11s %s\n" "W um" nf "L um" "ss, -40 C" "sf, 27 C"
paste -d ' ' scan_ss.txt scan_sf.txt | awk '{printf "%-6s %-4s %-5s %-11.4f %.4f\n", $3, $5, $7, $9, $18}'

# attempts
echo
printf "%-7s %-4s %-7s %-7s %7s %7s %9s %9s %7s  %s\n" attempt cell form corner r_min r_max vds/vov vov_p_min r_kohm misses
for deck in $attempts; do
    for form in fingers split; do
        for entry in $corners; do
            corner=${entry%%:*}
            log=${deck}_${form}_$corner.log
            line=$(awk -v attempt=${deck%%_*} -v cell=${deck#*_} -v form=$form -v corner=$corner '
                $2 == "=" { figure[$1] = $3 }
                END {
                    split("r_ratio_min r_ratio_max vds_vov_max vov_p_min r_kohm", names, " ")
                    for (k = 1; k <= 5; k++)
                        if (!(names[k] in figure) || figure[names[k]] !~ /^-?[0-9.]+e[-+][0-9]+$/) {
                            print "missing " names[k]
                            exit
                        }
                    misses = ""
                    if (figure["r_ratio_min"] < 0.7) misses = misses " r_low"
                    if (figure["r_ratio_max"] > 1.3) misses = misses " r_high"
                    if (figure["vds_vov_max"] > 0.5) misses = misses " in_triode"
                    printf "%-7s %-4s %-7s %-7s %7.3f %7.3f %9.3f %9.4f %7.1f %s\n", substr(attempt, 8), cell, form,
                        corner, figure["r_ratio_min"], figure["r_ratio_max"], figure["vds_vov_max"],
                        figure["vov_p_min"], figure["r_kohm"], misses
                }' "$log")
            case $line in
                missing*) echo "run.sh: $log: $line" >&2; missing=1 ;;
                *) echo "$line" ;;
            esac
        done
    done
done
exit $missing
