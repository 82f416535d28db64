#!/bin/sh
# ----------------------------------------------------------------------
# offset.sh   runs offset.sp at one condition, prints the statistics
# ----------------------------------------------------------------------

set -e
section=$1
temp=$2
first=${3:-1}
last=${4:-200}
end=${5:-high}
vos=${6:-0}
supply=${7:-1.8}
corner=${section%_mm}
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
name="${section}_${temp}_${end}_${first}_${last}"
[ "$vos" = 0 ] || name="${name}_vos$vos"
[ "$supply" = 1.8 ] || name="${name}_vdd$supply"
only=${MISMATCH_ONLY:-}
[ -z "$only" ] || name="${name}_only$(echo "$only" | tr -c 'A-Za-z0-9\n' _)"
period=${PERIOD:-4}
[ "$period" = 4 ] || name="${name}_period$period"
stop=$(awk -v p="$period" 'BEGIN { printf "%g", 93*p }')
reltol=${RELTOL:-1e-4}
tstep=${TSTEP:-100p}
[ "$reltol$tstep" = 1e-4100p ] || name="${name}_tol${reltol}_$tstep"
# RUN names the folder, so runs of several schematics can go side by side
[ -z "${RUN:-}" ] || name="${RUN}_$name"
work="$root/build/sizing/offset/$name"
rm -rf "$work"
mkdir -p "$work"

# sensor level at this corner, temperature and supply
sed -e "s/^\(\.lib .*sky130\.lib\.spice\) tt$/\1 $corner/" \
    -e "s/^\.param supply = .*/.param supply = $supply/" \
    "$here/sensor_level.sp" > "$work/level.sp"
grep -q "sky130.lib.spice $corner\$" "$work/level.sp"
(cd "$work" && ngspice -b level.sp > level.log 2> level.err)
cm=$(awk -v t="$temp" -v e="$end" '$1 == "level" && $2 == t { print (e == "low") ? $5 : $6 }' "$work/level.log")
if [ -z "$cm" ]; then
    echo "offset: no sensor level at $corner, $temp C" >&2
    exit 1
fi

# copy of the schematic, so a run keeps one version of it
# MISMATCH_ONLY keeps the mismatch of the instances it matches. Every other
# instance gets mult=1e12, which the kit uses only to divide its Vth mismatch.
schematic="$work/sa_top.spice"
cp "${SCHEMATIC:-$root/spice/sa_top.spice}" "$work/sa_top_run.spice"
version=$(md5sum "$work/sa_top_run.spice" | cut -c1-8)
if [ -n "$only" ]; then
    awk -v only="^($only)" '
        /^X/ && $1 !~ only { $0 = $0 " mult=1e12"; off++ }
        /^X/ && $1 ~ only { on++ }
        { print }
        END { if (!on || !off) exit 1 }' "$work/sa_top_run.spice" > "$schematic" \
        || { echo "offset: MISMATCH_ONLY '$only' must match some instances but not all" >&2; exit 1; }
else
    cp "$work/sa_top_run.spice" "$schematic"
fi

# deck for this condition
sed -e "s/^\(\.lib .*sky130\.lib\.spice\) tt_mm$/\1 $section/" \
    -e "s|^\.include \.\./\.\./spice/sa_top\.spice$|.include $schematic|" \
    -e "s/^\.param supply = .*/.param supply = $supply/" \
    -e "s/^\.param cm     = .*/.param cm     = $cm/" \
    -e "s/^\.param vos    = .*/.param vos    = $vos/" \
    -e "s/^\.temp .*/.temp $temp/" \
    -e "s/^\.option reltol=.*/.option reltol=$reltol/" \
    -e "s/^  tran 100p 372n$/  tran $tstep ${stop}n/" \
    -e "s/^\.param period = 4n$/.param period = ${period}n/" \
    -e "s/^  let period = 4e-9$/  let period = ${period}e-9/" \
    -e "s/^let first = .*/let first = $first/" \
    -e "s/^let last  = .*/let last  = $last/" \
    "$here/offset.sp" > "$work/deck.sp"
for line in "sky130.lib.spice $section\$" "^.include $schematic\$" "^.param cm     = $cm\$" \
            "^.temp $temp\$" "^let first = $first\$" "^let last  = $last\$" \
            "^.option reltol=$reltol\$" "^  tran $tstep ${stop}n\$" "^.param period = ${period}n\$" \
            "^  let period = ${period}e-9\$"; do
    grep -q "$line" "$work/deck.sp" || { echo "offset: deck edit failed at '$line'" >&2; exit 1; }
done
# model warnings go to stderr, which must not break the lines of the log
(cd "$work" && ngspice -b deck.sp > deck.log 2> deck.err)

# flips and statistics
echo "$section, $temp C, $supply V, $end end cm $cm V, VOS $vos V, seeds $first to $last${only:+, mismatch only in $only}, sa_top.spice $version"
awk -v first="$first" -v last="$last" -v table="$work/samples.txt" '
    function ramp(k) {
        if (k <= 31) return -30 + 2*(k - 1)
        if (k <= 62) return centre - 1.5 + 0.1*(k - 32)
        return centre + 1.5 - 0.1*(k - 62)
    }
    # A ramp must start and end on the right sides. Where it chatters, the
    # flip is the mean of its transitions, and the extra ones are counted.
    function flips(from, to, rising,    k, n, at) {
        n = 0; at = 0
        for (k = from + 1; k <= to; k++)
            if (d[k] != d[k - 1]) { n++; at += (ramp(k) + ramp(k - 1))/2 }
        if (d[from] != !rising || d[to] != rising) return "none"
        extra += n - 1
        return at/n
    }
    $1 == "cycle" {
        s = $2; k = $3
        bad[s] += ($4 == "" || $7 == "" || $4 < -1 || $5 < -1 || $6 < -1)
        d[s, k] = ($4 > $7)
        undecided[s] += (($5 > $7) == ($6 > $7))
        cycles[s]++
    }
    $1 == "count" { if ($3 > -1) count[$2] = $3 }
    END {
        printf "%6s %9s %9s %9s %9s %6s  %s\n", "seed", "up", "down", "offset", "hyst", "extra", "state" > table
        for (s = first; s <= last; s++) {
            state = "ok"
            if (cycles[s] != 93 || bad[s] || !(s in count)) state = "unread"
            else if (undecided[s]) state = "undecided"
            if (state == "ok") {
                for (k = 0; k < 93; k++) d[k] = d[s, k]
                extra = 0
                lows = 0
                for (k = 1; k <= 31; k++) lows += !d[k]
                centre = -31 + 2*lows
                coarse = flips(1, 31, 1)
                if (int(count[s] + 0.5) != lows || (count[s] - lows)^2 > 0.04) state = "counter"
                else if (coarse == "none") state = "coarse"
                else {
                    up = flips(32, 62, 1)
                    down = flips(62, 92, 0)
                    if (up == "none" || down == "none") state = "fine"
                }
            }
            if (state == "ok") {
                vos = (up + down)/2
                n++
                printf "%6d %9.2f %9.2f %9.3f %9.2f %6d  %s\n", s, up, down, vos, up - down, extra, state > table
            } else {
                errors++
                printf "%6d %9s %9s %9s %9s %6s  %s\n", s, "-", "-", "-", "-", "-", state > table
            }
        }
        if (n < 1) { print "offset: no sample decided" > "/dev/stderr"; exit 1 }
    }' "$work/deck.log"

# statistics
sh "$here/offset_pool.sh" "$work/samples.txt"
