#!/bin/sh
set -eu

: "${PDK_ROOT:?PDK_ROOT is not set}"
deck="$(cd "$(dirname "$0")" && pwd)/q1_gm.sp"
run="$(mktemp -d -t q1_gm.XXXXXX)"
cd "$run"

cat > .spiceinit <<'INIT'
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
INIT

# The .lib line goes after the title line, because ngspice reads the first line as the title.
{
    head -n 1 "$deck"
    echo ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt"
    tail -n +2 "$deck"
} > q1_gm.sp

# ngspice -b exits 0 after a failed meas, so the log is searched as well.
if ! OMP_NUM_THREADS=1 ngspice -b q1_gm.sp > q1_gm.log 2>&1 || grep -q -i 'error' q1_gm.log; then
    cat q1_gm.log >&2
    echo "ngspice failed, log in $run" >&2
    exit 1
fi

grep -E '^[a-z0-9_]+ = [-+.0-9]' q1_gm.log
echo "run folder = $run"
