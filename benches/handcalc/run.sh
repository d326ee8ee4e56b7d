#!/bin/sh
# Device capacitances for the buf_x1 delay by hand
set -e
export PDK=ihp-sg13g2
here=$(cd "$(dirname "$0")" && pwd)
out=${1:-build/handcalc}
mkdir -p "$out/handcalc" "$out/schematic"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$out/handcalc/"
cp "$here/buf_x1_caps.sp" "$out/handcalc/"
cp "$here/../schematic/parts.inc" "$out/schematic/"
cd "$out/handcalc"
echo "running buf_x1_caps.sp in $(pwd)"
OMP_NUM_THREADS=1 ngspice -b buf_x1_caps.sp > buf_x1_caps.log 2>&1
if grep -qi error buf_x1_caps.log || [ "$(grep -c '^o[nf]*:' buf_x1_caps.log)" -ne 2 ]; then
    echo "no clean result, see $(pwd)/buf_x1_caps.log" >&2
    exit 1
fi
grep '^o[nf]*:' buf_x1_caps.log
