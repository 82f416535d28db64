#!/bin/sh
# ----------------------------------------------------------------------
# energy.sh   sa_top energy per decision at tt, 1.8 V, 27 C
# ----------------------------------------------------------------------

set -e
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
work="$root/build/sizing/${1:-energy}"
range="$here/cm_range.txt"
schematic=${2:-$root/spice/sa_top.spice}
[ -f "$schematic" ] || { echo "energy: no schematic $schematic" >&2; exit 1; }
schematic=$(cd "$(dirname "$schematic")" && pwd)/$(basename "$schematic")
rm -rf "$work"
mkdir -p "$work"

# high end of the range at tt, 27 C
level=$(awk '$1 == "tt" && $2 == 27 { print $5 }' "$range")
[ -n "$level" ] || { echo "energy: no tt 27 C row in $range" >&2; exit 1; }
sed "s/^\.param level = .*/.param level = $level/" "$here/energy.sp" > "$work/deck.sp"
sed -i "s#^\.include \.\./\.\./\.\./spice/sa_top\.spice\$#.include $schematic#" "$work/deck.sp"
grep -q "^\.include $schematic\$" "$work/deck.sp"

(cd "$work" && ngspice -b deck.sp > deck.log 2>&1) || true

# result
awk -v level="$level" '
    $1 == "energy" { vdd = $2; clk = $3; per = $4; seen++ }
    $1 == "decision" {
        count++
        if (($3 > 0) != ($4 > 0.9)) wrong++
    }
    END {
        if (seen != 1 || count != 8) { print "energy: incomplete run" > "/dev/stderr"; exit 1 }
        printf "tt, 1.8 V, 27 C, common mode %s V, 5 ns period, 8 decisions\n", level
        printf "VDD      %7.1f fJ a decision\n", vdd / 8 * 1e15
        printf "VDD_CLK  %7.1f fJ a decision\n", clk / 8 * 1e15
        printf "total    %7.1f fJ a decision\n", per * 1e15
        printf "wrong decisions %d of 8\n", wrong
        if (wrong) exit 1
    }' "$work/deck.log"
