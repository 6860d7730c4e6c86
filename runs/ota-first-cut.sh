#!/usr/bin/env bash
# runs the check of runs/ota-first-cut.md at the five process corners, from the project root
set -euo pipefail
work=$(mktemp -d)
for corner in tt ss ff sf fs; do
    sed "1a .lib \"$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice\" $corner" runs/ota-first-cut.sp \
        | sed "s|^.include cells/|.include $PWD/cells/|" > "$work/$corner.sp"
    OMP_NUM_THREADS=1 ngspice -b "$work/$corner.sp" > "$work/$corner.log" 2>&1 &
done
wait
for corner in tt ss ff sf fs; do
    if grep -qiE "error|warning: singular" "$work/$corner.log" || ! grep -q "^point" "$work/$corner.log"; then
        echo "ngspice failed at $corner, log in $work/$corner.log" >&2
        exit 1
    fi
    grep "^point" "$work/$corner.log" | sed "s/^point/corner=$corner/"
done
rm -rf "$work"
