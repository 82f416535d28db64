#!/bin/sh
# ----------------------------------------------------------------------
# energy.sh   sa_top energy per decision at tt, 1.8 V, 27 C
# ----------------------------------------------------------------------

set -e
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
work="$root/build/sizing/${1:-energy}"
range="$here/cm_range.txt"
schematic=${2:-$root/spice/sa_top.spice}
[ -f "$schematic" ] || { echo "energy: no schematic $schematic" >&2; exit 1; }
schematic=$(cd "$(dirname "$schematic")" && pwd)/$(basename "$schematic")
level=${LEVEL:-high}
sign=${SIGN:-alternate}
overdrive=${OVERDRIVE:-1m}
rm -rf "$work"
mkdir -p "$work"

# common mode at tt, 27 C: an end of the range, the sensor level, or volts
case $level in
    high)    level=$(awk '$1 == "tt" && $2 == 27 { print $5 }' "$range") ;;
    low)     level=$(awk '$1 == "tt" && $2 == 27 { print $4 }' "$range") ;;
    nominal) level=$(awk '$1 == "tt" && $2 == 27 { print $3 }' "$range") ;;
esac
[ -n "$level" ] || { echo "energy: no tt 27 C row in $range" >&2; exit 1; }
sed "s/^\.param level = .*/.param level = $level/" "$here/energy.sp" > "$work/deck.sp"
sed -i "s#^\.include \.\./\.\./\.\./spice/sa_top\.spice\$#.include $schematic#" "$work/deck.sp"
grep -q "^\.include $schematic\$" "$work/deck.sp"
sed -i "s/0\.5e-3\*v(DIFF)/0.5*$overdrive*v(DIFF)/" "$work/deck.sp"
[ "$(grep -c "0\.5\*$overdrive\*v(DIFF)" "$work/deck.sp")" -eq 2 ] || { echo "energy: overdrive edit failed" >&2; exit 1; }

# the same sign in every cycle instead of alternating ones
if [ "$sign" = repeat ]; then
    sed -i -e 's/^Vdiff DIFF 0 pwl(.*/Vdiff DIFF 0 dc 1/' -e 's/^  let sg = .*/  let sg = 1/' "$work/deck.sp"
    grep -q "^Vdiff DIFF 0 dc 1$" "$work/deck.sp"
elif [ "$sign" != alternate ]; then
    echo "energy: SIGN is alternate or repeat" >&2
    exit 1
fi

# BREAKDOWN=1 gives each supply-side group its own 0 V source from VDD or
# VDD_CLK in a copy of the schematic, so the energy is split by the devices
# that draw it. The nfets draw nothing from a supply and are not listed.
groups="reset_xy:XRST[XY]$:VDD reset_latch:XRSTL[PN]$:VDD pfet_latch:XPL[PN][0-9]*$:VDD
inverters:XS[PN]P$:VDD nor2:XO[PN]P[AB]$:VDD clock_first:XCKBP$:VDD_CLK clock_second:XCKIP$:VDD_CLK"
if [ -n "${BREAKDOWN:-}" ]; then
    echo "$groups" | tr ' ' '\n' | awk -F: -v deck="$work/split.sed" -v measures="$work/measures.txt" '
        NF == 3 {
            printf "%s %s %s\n", $1, $2, $3
            ports = ports " S_" $1
            sources = sources sprintf("Vs_%s %s S_%s dc 0\\n", $1, $3, $1)
            printf "let p_%s = v(%s)*i(vs_%s)\nmeas tran e_%s integ p_%s from=10.5n to=50.5n\necho group %s $&e_%s\n", \
                $1, tolower($3), $1, $1, $1, $1, $1 > measures
        }
        END {
            printf "s/^XSA   VDD VDD_CLK 0 CLK INP INN OUTP OUTN sa_top$/XSA   VDD VDD_CLK 0 CLK INP INN OUTP OUTN%s sa_top\\n%s/\n", \
                ports, sources > deck
        }' > "$work/groups.txt"
    awk -v list="$work/groups.txt" '
        BEGIN { while ((getline line < list) > 0) { split(line, f, " "); n++; name[n] = f[1]; match_[n] = f[2]; rail[n] = f[3] } }
        $1 == ".subckt" && $2 == "sa_top" { for (i = 1; i <= n; i++) $0 = $0 " S_" name[i] }
        /^X/ { for (i = 1; i <= n; i++) if ($1 ~ "^" match_[i] && $4 == rail[i]) { $4 = "S_" name[i]; hit[i]++ } }
        { print }
        END { for (i = 1; i <= n; i++) if (!hit[i]) { print "energy: no device of group " name[i] > "/dev/stderr"; exit 1 } }' \
        "$schematic" > "$work/sa_top_groups.spice"
    sed -i -f "$work/split.sed" -e "s#^\.include $schematic\$#.include $work/sa_top_groups.spice#" "$work/deck.sp"
    sed -i "/^echo energy /r $work/measures.txt" "$work/deck.sp"
    grep -q "^Vs_reset_xy VDD S_reset_xy dc 0$" "$work/deck.sp"
fi

(cd "$work" && ngspice -b deck.sp > deck.log 2>&1) || true

# result
awk -v level="$level" -v sign="$sign" -v overdrive="$overdrive" '
    $1 == "energy" { vdd = $2; clk = $3; per = $4; seen++ }
    $1 == "group" { group[++groups] = $2; value[groups] = $3; split_sum += $3 }
    $1 == "decision" {
        count++
        if (($3 > 0) != ($4 > 0.9)) wrong++
    }
    END {
        if (seen != 1 || count != 8) { print "energy: incomplete run" > "/dev/stderr"; exit 1 }
        printf "tt, 1.8 V, 27 C, common mode %s V, 5 ns period, 8 decisions, %s sign, overdrive %s\n", level, sign, overdrive
        printf "VDD      %7.1f fJ a decision\n", vdd / 8 * 1e15
        printf "VDD_CLK  %7.1f fJ a decision\n", clk / 8 * 1e15
        printf "total    %7.1f fJ a decision\n", per * 1e15
        for (i = 1; i <= groups; i++) printf "  %-14s %7.1f fJ a decision\n", group[i], value[i] / 8 * 1e15
        if (groups) printf "  %-14s %7.1f fJ a decision\n", "groups summed", split_sum / 8 * 1e15
        printf "wrong decisions %d of 8\n", wrong
        if (wrong) exit 1
    }' "$work/deck.log"
