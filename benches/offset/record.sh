#!/bin/sh
# ----------------------------------------------------------------------
# record.sh   sa_top offset over 200 samples beside its budget
# ----------------------------------------------------------------------

set -e
cd "$(dirname "$0")/../.."
out=${1:-build/record/offset}
samples=${SAMPLES:-200}

# runs, unless the folder already holds them
if [ ! -d "$out/spec/offset" ]; then
    signoff sim signoff/benchmatch.toml offset --schematic --samples "$samples" -j "${JOBS:-2}" --out "$out"
fi

# one line a sample: corner temperature supply sample cm vos
table="$out/samples.txt"
: > "$table"
for folder in "$out"/spec/offset/*_sample_*; do
    name=$(basename "$folder")
    corner=${name%%_*}
    temp=$(echo "$name" | sed 's/^[a-z]*_temp_\([-0-9.]*\)_sample_.*/\1/')
    sample=${name##*_}
    supply=$(sed -n 's/^\.param vdd=\([0-9.]*\)$/\1/p' "$folder/run.sp" | tail -n 1)
    awk -v c="$corner" -v t="$temp" -v v="$supply" -v s="$sample" '
        $1 == "cm_high" { cm = $3 }
        $1 == "vos_mv" { vos = $3 }
        END {
            if (vos == "" || cm == "") { print "record: no figure in " FILENAME > "/dev/stderr"; exit 1 }
            print c, t, v, s, cm, vos
        }' "$folder/run.log" >> "$table"
done

# budget of each condition at its own common mode
budget() {
    TCLLIBPATH=$PWD/tcl tclsh <<TCL
package require benchmatch
set result [bm::budget sa_top -corner $1 -vdd $2 -temp $3 -cm $4 -quiet 1]
puts [expr {[dict get \$result offset total] * 1e3}]
TCL
}
budgets="$out/budgets.txt"
sort -u -k1,2 "$table" | while read -r corner temp supply sample cm vos; do
    echo "$corner $temp $(budget "$corner" "$supply" "$temp" "$cm")"
done > "$budgets"

# statistics
# The 95 % interval of sigma uses the Wilson-Hilferty form of the chi-square
# quantiles, which is well within 0.1 % at 199 degrees of freedom.
sort -k1,1 -k2,2n -k4,4n "$table" | awk -v budgets="$budgets" '
    BEGIN {
        while ((getline line < budgets) > 0) { split(line, f, " "); budget[f[1] " " f[2]] = f[3] }
        printf "%-6s %5s %6s %7s %7s %8s %8s %17s %9s %8s %6s\n", "corner", "temp", "vdd", "cm", "samples",
            "mean", "sigma", "95 % interval", "sigma 40", "budget", "ratio"
    }
    function quantile(k, z) { return k * (1 - 2/(9*k) + z*sqrt(2/(9*k)))^3 }
    function sigma(key, count,    i, m, q) {
        m = 0; for (i = 1; i <= count; i++) m += x[key, i]; m /= count
        q = 0; for (i = 1; i <= count; i++) q += (x[key, i] - m)^2
        return sqrt(q/(count - 1))
    }
    {
        key = $1 " " $2
        if (!(key in n)) { order[++keys] = key; vdd[key] = $3; cm[key] = $5 }
        n[key]++
        if ($4 != n[key]) { print "record: samples of " key " are not 1 to N" > "/dev/stderr"; exit 1 }
        x[key, n[key]] = $6; sum[key] += $6
    }
    END {
        for (j = 1; j <= keys; j++) {
            key = order[j]; k = n[key] - 1
            s = sigma(key, n[key])
            low = s*sqrt(k/quantile(k, 1.959964)); high = s*sqrt(k/quantile(k, -1.959964))
            split(key, f, " ")
            printf "%-6s %5s %6s %7.4f %7d %8.3f %8.3f %8.3f to %5.3f %9.3f %8.3f %6.3f\n", f[1], f[2], vdd[key], cm[key],
                n[key], sum[key]/n[key], s, low, high, (n[key] >= 40 ? sigma(key, 40) : 0), budget[key], budget[key]/s
        }
    }'
