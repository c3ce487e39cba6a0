#!/bin/sh
# Runs the width probe at every corner and temperature, with the models loaded as signoff loads them.
set -eu

: "${PDK_ROOT:?PDK_ROOT is not set}"
deck="$(cd "$(dirname "$0")" && pwd)/kit_width.sp"
run=${1:-build/sg13g2/kit_width}
models="$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
mkdir -p "$run"
cd "$run"

{
    echo "set num_threads=1"
    echo "set ng_nomodcheck"
    for osdi in "$PDK_ROOT"/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi; do
        echo "osdi '$osdi'"
    done
} > .spiceinit

for corner in tt ss ff; do
    for temp in -40 27 85; do
        name="${corner}_$temp"
        # The .lib lines go after the title line, because ngspice reads the first line as the title.
        {
            head -n 1 "$deck"
            echo ".lib $models/cornerMOSlv.lib mos_$corner"
            echo ".lib $models/cornerMOShv.lib mos_$corner"
            echo ".temp $temp"
            tail -n +2 "$deck"
        } > "$name.sp"
        # ngspice -b can exit 0 after an error, so the log is searched as well.
        if ! PDK=ihp-sg13g2 SPICE_USERINIT_DIR="$PWD" OMP_NUM_THREADS=1 ngspice -b "$name.sp" > "$name.log" 2>&1 \
            || grep -q -i -E '^(error|fatal)|error:|warning: .*(osdi|model)|unable to open|aborted|singular' "$name.log"; then
            cat "$name.log" >&2
            echo "ngspice failed at $corner $temp C, log in $run/$name.log" >&2
            exit 1
        fi
        grep -E '^(ronw|ioff) ' "$name.log" | sed "s/^/$corner $temp /"
    done
done
