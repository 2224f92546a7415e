# The kit's ngspice start-up file as FOLDER/.spiceinit, on one thread; sourced by the study runners
kit_spiceinit() {
    spinit="${PDK_ROOT:-}/sky130A/libs.tech/combined/spinit"
    if [ ! -f "$spinit" ]; then
        echo "no kit spinit at $spinit" >&2
        return 1
    fi
    cp "$spinit" "$1/.spiceinit" && echo "set num_threads=1" >> "$1/.spiceinit"
}
