#!/bin/sh
# ----------------------------------------------------------------------
# decision_vs_cm.sh   runs decision_vs_cm.sp at one model corner
# ----------------------------------------------------------------------

set -e
corner=${1:-ss}
here=$(cd "$(dirname "$0")" && pwd)
log=${2:-}
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

sed "s/^\(\.lib .*sky130\.lib\.spice\) ss$/\1 $corner/" "$here/decision_vs_cm.sp" > "$work/deck.sp"
grep -q "sky130.lib.spice $corner\$" "$work/deck.sp"
# ngspice drops bsim4v5.out into the current folder, so it runs in the scratch folder
(cd "$work" && ngspice -b deck.sp > deck.log 2>&1)
[ -z "$log" ] || cp "$work/deck.log" "$log"

# table
echo "corner $corner, 1.62 V, times in ps from CLK at 50 % (-1 is no crossing)"
printf '%6s %6s %10s %10s %10s %10s %6s\n' temp cm "D (+1mV)" "D (-1mV)" "SA (+1mV)" "SA (-1mV)" right
awk '
    $1 == "result" {
        key = $2 " " $3
        if (!(key in order)) { order[key] = ++rows; name[rows] = key }
        d[key, $4] = ($5 < 0) ? -1 : $5 * 1e12
        sa[key, $4] = ($6 < 0) ? -1 : $6 * 1e12
        ok = ($4 > 0) ? ($7 < 0.81 && $8 > 0.81) : ($7 > 0.81 && $8 < 0.81)
        wrong[key] += !ok
    }
    END {
        for (i = 1; i <= rows; i++) {
            k = name[i]; split(k, f, " ")
            printf "%6s %6s %10.0f %10.0f %10.0f %10.0f %6s\n", f[1], f[2],
                d[k, 1], d[k, -1], sa[k, 1], sa[k, -1], wrong[k] ? "no" : "yes"
        }
    }' "$work/deck.log"
