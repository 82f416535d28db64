#!/bin/sh
# ----------------------------------------------------------------------
# offset_pool.sh   pools the sample tables of several offset runs
# ----------------------------------------------------------------------

set -e
[ $# -gt 0 ] || { echo "offset_pool: give the run folders' samples.txt files" >&2; exit 1; }
for table in "$@"; do
    [ -f "$table" ] || { echo "offset_pool: no table $table" >&2; exit 1; }
done

# SEEDS=FIRST-LAST pools only the seeds in that range (1-40 for the
# specification's sample count).
seeds=${SEEDS:-1-1000000000}
first=${seeds%-*}
last=${seeds#*-}

# A seed seen twice, a row that is not ok, or an unread line fails the pool.
awk -v first="$first" -v last="$last" '
    FNR == 1 { next }
    $1 < first || $1 > last { next }
    NF != 7 { print "offset_pool: unread line " FILENAME ":" FNR > "/dev/stderr"; failed = 1; exit }
    {
        if ($1 in seen) { print "offset_pool: seed " $1 " twice" > "/dev/stderr"; failed = 1; exit }
        seen[$1] = 1
        if ($7 != "ok") { errors++; next }
        n++; sum += $4; squares += $4*$4; chatter += ($6 > 0)
    }
    END {
        if (failed) exit 1
        if (n < 1) { print "offset_pool: no sample decided" > "/dev/stderr"; exit 1 }
        mean = sum/n
        if (n == 1) {
            printf "samples 1, errors %d\nmean %.3f mV\n", errors + 0, mean
            exit errors ? 2 : 0
        }
        sigma = sqrt((squares - n*mean*mean)/(n - 1))
        f = n - 1
        high = f*(1 - 2/(9*f) + 1.96*sqrt(2/(9*f)))^3
        low = f*(1 - 2/(9*f) - 1.96*sqrt(2/(9*f)))^3
        printf "samples %d, errors %d, chattering %d\n", n, errors + 0, chatter + 0
        printf "mean %.3f mV, sigma %.3f mV, sigma 95 %% interval %.3f to %.3f mV\n",
            mean, sigma, sigma*sqrt(f/high), sigma*sqrt(f/low)
        if (errors) { print "offset: " errors " samples failed" > "/dev/stderr"; exit 2 }
    }' "$@"
