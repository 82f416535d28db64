#!/bin/sh
# ----------------------------------------------------------------------
# latch_shift.sh   input-referred shift of 10 mV at a latch pair's gates
# ----------------------------------------------------------------------

set -e
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
schematic=${1:-$root/spice/sa_top.spice}
corner=${2:-ff}
temp=${3:-125}
supply=${4:-1.98}
[ -f "$schematic" ] || { echo "latch_shift: no schematic $schematic" >&2; exit 1; }
name=$(basename "$schematic" .spice)
work="$root/build/sizing/latch_shift/${name}_${corner}_${temp}"
rm -rf "$work"
mkdir -p "$work"

# A 10 mV source lifts the gates of the LP-side fingers of one pair above LN.
# Without mismatch the offset run then gives the shift at the input.
for pair in NLP PLP; do
    awk -v pair="^X$pair[0-9]+\$" '
        $1 == ".subckt" { print; print "VSHIFT LNSHIFT LN dc 10m"; next }
        $1 ~ pair { $3 = "LNSHIFT"; hit++ }
        { print }
        END { if (!hit) exit 1 }' "$schematic" > "$work/$pair.spice" \
        || { echo "latch_shift: no X$pair fingers in $schematic" >&2; exit 1; }
done
cp "$schematic" "$work/none.spice"

for case in none NLP PLP; do
    SCHEMATIC="$work/$case.spice" RUN="latch_shift_${name}_$case" \
        "$here/offset.sh" "$corner" "$temp" 1 1 high 0 "$supply" > "$work/$case.txt"
done

# shift at the input and the gain ahead of the latch pair
awk '
    FNR == 1 { case = FILENAME; sub(/.*\//, "", case); sub(/\.txt$/, "", case) }
    $1 == "mean" { offset[case] = $2 }
    END {
        for (case in offset) n++
        if (n != 3) { print "latch_shift: a run gave no offset" > "/dev/stderr"; exit 1 }
        printf "no source: %.3f mV\n", offset["none"]
        for (k = 1; k <= 2; k++) {
            pair = (k == 1) ? "NLP" : "PLP"
            shift = offset["none"] - offset[pair]
            printf "%s gates +10 mV: %.3f mV at the input, gain %.2f\n", pair, shift, (shift > 0) ? 10/shift : 0
        }
    }' "$work/none.txt" "$work/NLP.txt" "$work/PLP.txt"
