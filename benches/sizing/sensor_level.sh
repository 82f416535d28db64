#!/bin/sh
# ----------------------------------------------------------------------
# sensor_level.sh   sensor output and common-mode range, all corners
# ----------------------------------------------------------------------

set -e
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
out=${1:-$here/cm_range.txt}
work="$root/build/sizing/sensor_level"
rm -rf "$work"
mkdir -p "$work"

# each corner at its own supply
: > "$work/levels"
for pair in tt:1.8 ss:1.62 ff:1.98; do
    corner=${pair%%:*}
    supply=${pair#*:}
    sed -e "s/^\(\.lib .*sky130\.lib\.spice\) tt$/\1 $corner/" \
        -e "s/^\.param supply = .*/.param supply = $supply/" \
        "$here/sensor_level.sp" > "$work/$corner.sp"
    grep -q "sky130.lib.spice $corner\$" "$work/$corner.sp"
    (cd "$work" && ngspice -b "$corner.sp" > "$corner.log" 2>&1)
    count=$(awk '$1 == "level"' "$work/$corner.log" | wc -l)
    if [ "$count" -ne 3 ]; then
        echo "sensor_level: $corner gave $count of 3 operating points" >&2
        exit 1
    fi
    awk -v c="$corner" '$1 == "level" { printf "%-6s %5s %6.3f %6.3f %6.3f %6.3f\n", c, $2, $3, $4, $5, $6 }' \
        "$work/$corner.log" >> "$work/levels"
done

# table
awk '{ printf "%-6s %5s %6.3f %6.3f %6.3f\n", $1, $2, $4, $5, $6 }' "$work/levels" > "$out"
cat "$work/levels"
