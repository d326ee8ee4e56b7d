#!/bin/sh
# Tail sweep at both slow corners
set -e
export PDK=ihp-sg13g2
here=$(cd "$(dirname "$0")" && pwd)
out=${1:-build/tail_sweep}
mkdir -p "$out"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$out/"
echo "set num_threads=1" >> "$out/.spiceinit"
cp "$here/parts.inc" "$here/cells.inc" "$out/"
for res in res_wcs res_bcs; do
    for temp in -40 0 25 85 125; do
        run="tail_sweep_${res}_$temp"
        echo "running mos_ss $res at $temp C"
        sed "s/\${res}/$res/; s/\${temp}/$temp/g" "$here/tail_sweep.sp" > "$out/$run.sp"
        (cd "$out" && OMP_NUM_THREADS=1 ngspice -b "$run.sp" > "$run.log" 2>&1)
        if grep -qi "error" "$out/$run.log" || [ "$(grep -c "^sweep " "$out/$run.log")" -ne 1 ]; then
            echo "no clean result, see $out/$run.log" >&2
            exit 1
        fi
        grep "^sweep " "$out/$run.log" | sed "s/^sweep/$res/"
    done
done
