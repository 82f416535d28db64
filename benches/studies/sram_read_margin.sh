#!/bin/sh
# ----------------------------------------------------------------------
# sram_read_margin.sh   runs the 6T margin deck over seeds, sums up
# ----------------------------------------------------------------------
# usage: sram_read_margin.sh corner vdd seeds [raw_file]
# Seeds 1 to seeds each give 16 cells. Two ngspice runs share the machine.

set -eu

corner=${1:?corner, for example fs_mm}
vdd=${2:?supply, for example 1.8}
seeds=${3:?number of seeds}
raw=${4:-}
case $raw in
    ''|/*) ;;
    *) raw=$PWD/$raw ;;
esac

here=$(cd "$(dirname "$0")" && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# ngspice reads num_threads from .spiceinit only, -D comes too late for it
cat > "$work/.spiceinit" <<'INIT'
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
INIT

# decks
for seed in $(seq 1 "$seeds"); do
    sed -e "/^\.lib /s/ tt_mm\$/ $corner/" \
        -e "s/^\.option seed=1\$/.option seed=$seed/" \
        -e "s/^\.param vdd = 1\.8\$/.param vdd = $vdd/" \
        "$here/sram_read_margin.sp" > "$work/seed$seed.sp"
done

# runs
cd "$work"
ls seed*.sp | xargs -P 2 -n 1 sh -c 'ngspice -b "$0" > "${0%.sp}.log" 2>&1'

# records, tagged with the seed
for seed in $(seq 1 "$seeds"); do
    grep -E '^(cell|dvth) ' "$work/seed$seed.log" | sed "s/^/$corner $vdd $seed /"
done > "$work/records"
if [ -n "$raw" ]; then
    cp "$work/records" "$raw"
fi

# summary per width and temperature
awk '
function stats(x, n,   i, m, v) {
    m = 0; for (i = 1; i <= n; i++) m += x[i]; m /= n
    v = 0; for (i = 1; i <= n; i++) v += (x[i] - m) ^ 2; v = sqrt(v / (n - 1))
    mean = m; sigma = v
}
$4 == "dvth" && $5 == "0.42" {
    d++; nl[d] = $7; nr[d] = $8; al[d] = $9; ar[d] = $10; pl[d] = $11; pr[d] = $12
}
$4 == "cell" {
    key = $5 " " $6
    if (!(key in n)) order[++keys] = key
    i = ++n[key]
    fh[key] += $8; fc[key] += $10
    if ($8 == 0 && $9 > bh[key]) bh[key] = $9
    if ($10 == 0 && $11 > bc[key]) bc[key] = $11
    s = ($12 < $13) ? $12 : $13
    snm[key, i] = s; wt[key, i] = $14
    if (!(key in smin) || s < smin[key]) smin[key] = s
    if (!(key in wmin) || $14 < wmin[key]) wmin[key] = $14
    if ($14 < 0.001) wf[key]++
}
END {
    if (d > 1) {
        for (i = 1; i <= d; i++) { x[i] = nl[i]; y[i] = ar[i]; z[i] = pl[i] }
        stats(x, d); printf "dvth sigma  pull-down %.1f mV", 1000 * sigma
        stats(y, d); printf "  access %.1f mV", 1000 * sigma
        stats(z, d); printf "  pfet %.1f mV  (n=%d, wpd 0.42)\n", 1000 * sigma, d
    }
    printf "%-6s %5s %4s %6s %6s %6s %6s %7s %7s %7s %7s %7s %7s %7s %7s %5s\n", \
        "wpd", "temp", "n", "flipH", "bumpH", "flipC", "bumpC", \
        "snm_mu", "snm_sd", "snm_6s", "snm_min", "wr_mu", "wr_sd", "wr_6s", "wr_min", "wfail"
    for (k = 1; k <= keys; k++) {
        key = order[k]; m = n[key]
        for (i = 1; i <= m; i++) x[i] = snm[key, i]
        stats(x, m); sm = mean; ss = sigma
        for (i = 1; i <= m; i++) x[i] = wt[key, i]
        stats(x, m); wm = mean; ws = sigma
        split(key, f, " ")
        printf "%-6s %5s %4d %6d %6.3f %6d %6.3f %7.3f %7.4f %7.3f %7.3f %7.3f %7.4f %7.3f %7.3f %5d\n", \
            f[1], f[2], m, fh[key], bh[key], fc[key], bc[key], \
            sm, ss, sm - 6 * ss, smin[key], wm, ws, wm - 6 * ws, wmin[key], wf[key]
    }
}' "$work/records"
