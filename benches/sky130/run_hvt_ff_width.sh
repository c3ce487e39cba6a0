#!/bin/sh
# Runs the width probe on both of the kit's model sets at one corner (default ff).
set -eu
corner=${1:-ff}
run=${2:-build/hvt_ff_width}
mkdir -p "$run"
for library in combined ngspice; do
    {
        head -n 1 benches/sky130/hvt_ff_width.sp
        echo ".lib $PDK_ROOT/sky130A/libs.tech/$library/sky130.lib.spice $corner"
        tail -n +2 benches/sky130/hvt_ff_width.sp
    } > "$run/$library.sp"
    echo "libs.tech/$library $corner"
    (cd "$run" && OMP_NUM_THREADS=1 ngspice -b "$library.sp" 2>&1) | grep "ron_w_kohm_um" | sed 's/e+03/ (x1e3)/'
done
