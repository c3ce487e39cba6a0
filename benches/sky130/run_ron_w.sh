#!/bin/sh
# Runs the on-resistance probe on the models that signoff simulates, at one corner and temperature (default tt, 27 C).
set -eu

: "${PDK_ROOT:?PDK_ROOT is not set}"
corner=${1:-tt}
temp=${2:-27}
run=${3:-build/sky130/ron_w}
mkdir -p "$run"
{
    head -n 1 benches/sky130/ron_w.sp
    echo ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $corner"
    echo ".temp $temp"
    tail -n +2 benches/sky130/ron_w.sp
} > "$run/ron_w.sp"
(cd "$run" && OMP_NUM_THREADS=1 ngspice -b ron_w.sp > ron_w.log 2>&1) || { cat "$run/ron_w.log" >&2; exit 1; }
if ! grep "^ronw " "$run/ron_w.log" | grep -q .; then
    cat "$run/ron_w.log" >&2
    echo "ngspice printed no on-resistance, log in $run/ron_w.log" >&2
    exit 1
fi
grep "^ronw " "$run/ron_w.log" | sed "s/^/$corner $temp /"
