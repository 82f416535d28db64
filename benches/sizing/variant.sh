#!/bin/sh
# ----------------------------------------------------------------------
# variant.sh   copy of the sa_top schematic with other sizes
# ----------------------------------------------------------------------

set -e
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
[ $# -ge 2 ] || { echo "usage: variant.sh OUT 'INSTANCES w=W [l=L]' ..." >&2; exit 1; }
out=$1
shift
schematic=${SCHEMATIC:-$root/spice/sa_top.spice}
cp "$schematic" "$out.tmp"

# INSTANCES is a pattern of whole instance names, such as XIN[PN][0-9]
for change in "$@"; do
    set -- $change
    pattern=$1
    shift
    awk -v pattern="^($pattern)\$" -v sizes="$*" '
        $1 ~ pattern {
            n = split(sizes, size, " ")
            for (i = 1; i <= n; i++) {
                split(size[i], part, "=")
                for (j = 7; j <= NF; j++) if ($j ~ "^" part[1] "=") $j = size[i]
            }
            hit++
        }
        { print }
        END { if (!hit) exit 1 }' "$out.tmp" > "$out.next" \
        || { rm -f "$out.tmp" "$out.next"; echo "variant: no instance matches $pattern" >&2; exit 1; }
    mv "$out.next" "$out.tmp"
done
mv "$out.tmp" "$out"
