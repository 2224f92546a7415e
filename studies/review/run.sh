#!/bin/sh
# Run every study deck one at a time; logs go to build/review
set -e
here=$(cd "$(dirname "$0")" && pwd)
out="$here/../../build/review"
mkdir -p "$out"
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"

# The decks include core_parts.inc from this folder, so ngspice runs here and reads the kit's
# spinit from the log folder through SPICE_USERINIT_DIR.
. "$here/../../tools/kitmode.sh"
kit_spiceinit "$out" || exit 1
export SPICE_USERINIT_DIR="$out"
cd "$here"

for deck in well_bias averaging core_bias chain_bias vref_load; do
    ngspice -b "$deck.sp" > "$out/$deck.log" 2>&1
    grep -E '^(temp|pair|exib|bias|stack|iload) ' "$out/$deck.log"
done

# core_bias again at ss and ff
for corner in ss ff; do
    sed -e "s|sky130.lib.spice tt|sky130.lib.spice $corner|" \
        -e "s|^.include core_parts.inc|.include $here/core_parts.inc|" \
        core_bias.sp > "$out/core_bias_$corner.sp"
    ngspice -b "$out/core_bias_$corner.sp" > "$out/core_bias_$corner.log" 2>&1
    echo "corner $corner"
    grep -E '^exib = 0 ' "$out/core_bias_$corner.log"
done

# BSIM4 writes its parameter check into the working directory
mv -f bsim4v5.out "$out/" 2>/dev/null || true
