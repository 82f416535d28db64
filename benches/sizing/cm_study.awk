# ----------------------------------------------------------------------
# cm_study.awk   paired sigma ratio of two offset sample tables
# ----------------------------------------------------------------------

FNR == 1 { file++; next }
$NF == "ok" { offset[file, $1] = $4; seen[file, $1] = 1 }

function sigma(values, count,    i, sum, squares) {
    for (i = 1; i <= count; i++) { sum += values[i]; squares += values[i]^2 }
    return sqrt((squares - sum*sum/count)/(count - 1))
}

END {
    for (key in seen) {
        split(key, part, SUBSEP)
        if (part[1] == 1 && ((2, part[2]) in seen)) { n++; low[n] = offset[1, part[2]]; high[n] = offset[2, part[2]] }
    }
    if (n < 3) { print "cm_study.awk: fewer than three paired samples" > "/dev/stderr"; exit 1 }
    ratio = sigma(high, n)/sigma(low, n)

    # bootstrap over the seeds, fixed seed
    srand(1)
    for (b = 1; b <= 2000; b++) {
        for (i = 1; i <= n; i++) { j = 1 + int(rand()*n); resampled_low[i] = low[j]; resampled_high[i] = high[j] }
        boot[b] = sigma(resampled_high, n)/sigma(resampled_low, n)
    }
    for (i = 2; i <= 2000; i++) {
        value = boot[i]
        for (j = i - 1; j >= 1 && boot[j] > value; j--) boot[j + 1] = boot[j]
        boot[j + 1] = value
    }
    printf "paired %d, sigma high/low %.3f, 95 %% interval %.3f to %.3f\n", n, ratio, boot[51], boot[1950]
}
