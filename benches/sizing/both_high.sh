#!/bin/sh
# ----------------------------------------------------------------------
# both_high.sh   sa_top output check at tt 27 C and ss -40 C
# ----------------------------------------------------------------------

set -e
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
work="$root/build/sizing/${1:-both_high}"
range="$here/cm_range.txt"
schematic=${2:-$root/spice/sa_top.spice}
[ -f "$schematic" ] || { echo "both_high: no schematic $schematic" >&2; exit 1; }
schematic=$(cd "$(dirname "$schematic")" && pwd)/$(basename "$schematic")
overdrive=${OVERDRIVE:-1m}
rm -rf "$work"
mkdir -p "$work"

# one deck a corner, at its own supply and range
for point in tt:27:1.8 ss:-40:1.62; do
    corner=${point%%:*}
    rest=${point#*:}
    tc=${rest%%:*}
    supply=${rest#*:}
    low=$(awk -v c="$corner" -v t="$tc" '$1 == c && $2 == t { print $4 }' "$range")
    high=$(awk -v c="$corner" -v t="$tc" '$1 == c && $2 == t { print $5 }' "$range")
    [ -n "$low" ] && [ -n "$high" ] || { echo "both_high: no $corner $tc C row" >&2; exit 1; }
    sed -e "s/^\(\.lib .*sky130\.lib\.spice\) tt$/\1 $corner/" \
        -e "s/^\.param supply = .*/.param supply = $supply/" \
        -e "s/^\.temp .*/.temp $tc/" \
        -e "s/^let ends\[0\] = .*/let ends[0] = $low/" \
        -e "s/^let ends\[1\] = .*/let ends[1] = $high/" \
        -e "s/^\.param overdrive = .*/.param overdrive = $overdrive/" \
        -e "s#^\.include \.\./\.\./\.\./spice/sa_top\.spice\$#.include $schematic#" \
        "$here/both_high.sp" > "$work/$corner.sp"
    grep -q "sky130.lib.spice $corner\$" "$work/$corner.sp"
    grep -q "^\.include $schematic\$" "$work/$corner.sp"
    (cd "$work" && ngspice -b "$corner.sp" > "$corner.log" 2>&1) || true
done

# table
for corner in tt ss; do
    awk -v c="$corner" '
        $1 == "both" { both[$2] = $3; nb++ }
        $1 == "reset" && $3 > 0 {
            for (i = 4; i <= 7; i++) if (!(($2) in lowest) || $i < lowest[$2]) lowest[$2] = $i
        }
        $1 == "cycle" {
            n++
            half = (c == "tt") ? 0.9 : 0.81
            ok = ($4 > 0) ? ($5 > half && $6 < half && $7 > half) : ($5 < half && $6 > half && $7 < half)
            if (!ok) { bad++; printf "%s cm %s cycle %s sign %s wrong\n", c, $2, $3, $4 }
        }
        END {
            if (nb != 2 || n != 20) { print "both_high: " c " incomplete" > "/dev/stderr"; exit 1 }
            for (cm in both) printf "%s cm %s V: highest min(OUTP, OUTN) %.3f V, lowest X, Y, LP, LN at the end of a reset %.3f V\n", c, cm, both[cm], lowest[cm]
            printf "%s: %d of 20 cycles wrong\n", c, bad
            if (bad) exit 1
            for (cm in both) if (both[cm] > half) exit 1
        }' "$work/$corner.log"
done
echo "overdrive $overdrive"
