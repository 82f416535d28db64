#!/bin/sh
# ----------------------------------------------------------------------
# cm_study.sh   offset and energy at both common-mode ends
# ----------------------------------------------------------------------

set -e
seeds=${1:-40}
corners=${2:-tt ss ff}
supply=1.8
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)

# one version of the schematic for the whole study
mkdir -p "$root/build/sizing/cm_study"
SCHEMATIC="$root/build/sizing/cm_study/sa_top_$(echo $corners | tr ' ' _).spice"
export SCHEMATIC
cp "$root/spice/sa_top.spice" "$SCHEMATIC"
echo "sa_top.spice $(md5sum "$SCHEMATIC" | cut -c1-8)"

# energy at one point
energy() {
    point="$work/$2_$4"
    mkdir -p "$point"
    sed -e "s/^\(\.lib .*sky130\.lib\.spice\) tt$/\1 $1/" \
        -e "s|^\.include \.\./\.\./spice/sa_top\.spice$|.include $SCHEMATIC|" \
        -e "s/^\.param supply = .*/.param supply = $supply/" \
        -e "s/^\.param cm     = .*/.param cm     = $3/" \
        -e "s/^\.temp .*/.temp $2/" \
        "$here/cm_study.sp" > "$point/energy.sp"
    for line in "sky130.lib.spice $1\$" "^.param cm     = $3\$" "^.temp $2\$"; do
        grep -q "$line" "$point/energy.sp" || { echo "cm_study: deck edit failed at '$line'" >&2; exit 1; }
    done
    (cd "$point" && ngspice -b energy.sp > energy.log 2> energy.err)

    # every cycle must decide the sign it was given
    awk '
        $1 == "cycle" {
            cycles++
            if ($3 < -1 || $4 < -1 || $5 < -1) wrong++
            else if (($3 > 0.9*'"$supply"') != ($2 % 2) || ($4 > $5) != ($2 % 2)) wrong++
        }
        $1 == "energy" { total = $2; clock = $3 }
        END {
            if (cycles != 9 || wrong || total == "" || total <= 0 || clock <= 0) {
                print "cm_study: energy run failed (" cycles + 0 " cycles, " wrong + 0 " wrong)" > "/dev/stderr"
                exit 1
            }
            printf "%.1f %.1f\n", total/8*1e15, clock/8*1e15
        }' "$point/energy.log"
}

# both ends of every corner and temperature
for corner in $corners; do
    work="$root/build/sizing/cm_study/$corner"
    rm -rf "$work"
    mkdir -p "$work"
    : > "$work/paired.txt"
    printf '%-6s %5s %4s %7s %9s %9s %9s %9s %7s\n' corner temp end cm "mean" sigma "E (fJ)" "Eclk (fJ)" errors \
        > "$work/table.txt"
    for temp in -40 27 125; do
        for end in low high; do
            "$here/offset.sh" ${corner}_mm "$temp" 1 "$seeds" "$end" 0 "$supply" > "$work/offset.txt" 2>&1 \
                || [ $? -eq 2 ] || { cat "$work/offset.txt" >&2; exit 1; }
            cm=$(sed -n 's/.* end cm \([0-9.]*\) V,.*/\1/p' "$work/offset.txt")
            mean=$(sed -n 's/^mean \([-0-9.]*\) mV, sigma.*/\1/p' "$work/offset.txt")
            sigma=$(sed -n 's/.*, sigma \([0-9.]*\) mV, sigma.*/\1/p' "$work/offset.txt")
            errors=$(sed -n 's/^samples [0-9]*, errors \([0-9]*\),.*/\1/p' "$work/offset.txt")
            result=$(energy "$corner" "$temp" "$cm" "$end") || exit 1
            set -- $result
            printf '%-6s %5s %4s %7s %9s %9s %9s %9s %7s\n' "$corner" "$temp" "$end" "$cm" \
                "$mean" "$sigma" "$1" "$2" "$errors" >> "$work/table.txt"
            tail -n 1 "$work/table.txt"
        done
        samples="$root/build/sizing/offset/${corner}_mm_${temp}"
        echo "$corner $temp C $(awk -f "$here/cm_study.awk" "${samples}_low_1_$seeds/samples.txt" \
            "${samples}_high_1_$seeds/samples.txt")" >> "$work/paired.txt"
        tail -n 1 "$work/paired.txt"
    done
done
