#!/bin/sh
# ----------------------------------------------------------------------
# decision.sh   sa_top decision time at ss, 1.62 V, or another corner
# ----------------------------------------------------------------------

set -e
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
work="$root/build/sizing/${1:-decision}"
range="$here/cm_range.txt"
schematic=${2:-$root/spice/sa_top.spice}
[ -f "$schematic" ] || { echo "decision: no schematic $schematic" >&2; exit 1; }
schematic=$(cd "$(dirname "$schematic")" && pwd)/$(basename "$schematic")
corner=${CORNER:-ss}
supply=${SUPPLY:-1.62}
rm -rf "$work"
mkdir -p "$work"

# range ends from the sensor table
: > "$work/ends.sed"
k=0
for tc in -40 27 125; do
    line=$(awk -v c="$corner" -v t="$tc" '$1 == c && $2 == t' "$range")
    [ -n "$line" ] || { echo "decision: no $corner $tc C row in $range" >&2; exit 1; }
    echo "$line" | awk -v k="$k" '{
        printf "s/^let lows\\[%d\\] = .*/let lows[%d] = %s/\n", k, k, $4
        printf "s/^let highs\\[%d\\] = .*/let highs[%d] = %s/\n", k, k, $5
    }' >> "$work/ends.sed"
    k=$((k + 1))
done
sed -f "$work/ends.sed" "$here/decision.sp" > "$work/deck.sp"
sed -i -e "s#^\.include \.\./\.\./\.\./spice/sa_top\.spice\$#.include $schematic#" \
    -e "s/^\(\.lib .*sky130\.lib\.spice\) ss\$/\1 $corner/" \
    -e "s/^\.param supply = .*/.param supply = $supply/" "$work/deck.sp"
grep -q "^\.include $schematic\$" "$work/deck.sp"
grep -q "sky130.lib.spice $corner\$" "$work/deck.sp"
grep -q "^\.param supply = $supply\$" "$work/deck.sp"

(cd "$work" && ngspice -b deck.sp > deck.log 2>&1) || true

# table
echo "$corner, $supply V, decision time in ps from CLK at 50 % to OUTP at VDD/2"
printf '%6s %7s %5s %8s %6s %10s\n' temp cm sign time right "both (V)"
awk -v half="$(awk -v v="$supply" 'BEGIN { print v/2 }')" '
    $1 == "result" {
        rows++
        t = $5 * 1e12
        ok = ($4 > 0) ? ($6 < half && $7 > half && $8 > half) : ($6 > half && $7 < half && $8 < half)
        ok = ok && $5 > 0 && $9 < half
        bad += !ok
        printf "%6s %7s %5s %8.0f %6s %10.3f\n", $2, $3, $4, t, ok ? "yes" : "no", $9
        if (ok && t > worst[$2]) worst[$2] = t
        if (!ok) worst[$2] = "fail"
    }
    END {
        if (rows != 12) { print "decision: " rows " of 12 results" > "/dev/stderr"; exit 1 }
        split("-40 27 125", order, " ")
        for (i = 1; i <= 3; i++) {
            tc = order[i]
            if (worst[tc] == "fail") printf "slowest at %s C: fail\n", tc
            else printf "slowest at %s C: %.0f ps\n", tc, worst[tc]
        }
        if (bad) exit 1
    }' "$work/deck.log"
