#!/bin/sh
# ----------------------------------------------------------------------
# tail_sweep.sh   clocked tail against the static 1:2 mirror tail
# ----------------------------------------------------------------------

set -e
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
work="$root/build/sizing/tail_sweep"
range="$here/cm_range.txt"
schematic="$root/spice/sa_top.spice"
rm -rf "$work"
mkdir -p "$work"

low=$(awk '$1 == "ss" && $2 == -40 { print $4 }' "$range")
high=$(awk '$1 == "tt" && $2 == 27 { print $5 }' "$range")
[ -n "$low" ] && [ -n "$high" ] || { echo "tail_sweep: range rows missing" >&2; exit 1; }

# mirror units, reference and output
unit="w=2.0 l=0.5"
reference=4

# variants of sa_top
# clocked: the XTAIL fingers are replaced by N fingers of w 1.0 l 0.15
clocked() {
    awk -v n="$1" '
        /^XTAIL/ { if (!done) for (i = 1; i <= n; i++) printf "XTAIL%d TAIL CLKI VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15\n", i; done = 1; next }
        { print }' "$schematic"
}
# mirror: the clocked tail becomes the output side of a 1:2 mirror on IBIAS
mirror() {
    awk -v unit="$unit" -v m="$reference" '
        /^\.subckt sa_top / { print $0 " IBIAS"; next }
        /^XTAIL/ {
            if (!done) {
                for (i = 1; i <= m; i++) printf "XMREF%d IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 %s\n", i, unit
                for (i = 1; i <= 2 * m; i++) printf "XMOUT%d TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 %s\n", i, unit
            }
            done = 1; next
        }
        { print }' "$schematic"
}

# decks from the decision and energy benches
# decision: ss, -40 C, low end only; energy: tt, 27 C, high end, bias counted at VDD
make_decks() {
    folder=$1
    bias=$2
    sed -e "s#^\.include \.\./\.\./\.\./spice/sa_top\.spice#.include sa_top.spice#" \
        -e "s/^let lows\[0\] = .*/let lows[0] = $low/" \
        -e "s/^while k < 3/while k < 1/" -e "s/^  while j < 2/  while j < 1/" \
        "$here/decision.sp" > "$folder/decision.sp"
    sed -e "s#^\.include \.\./\.\./\.\./spice/sa_top\.spice#.include sa_top.spice#" \
        -e "s/^\.param level = .*/.param level = $high/" \
        "$here/energy.sp" > "$folder/energy.sp"
    if [ -n "$bias" ]; then
        for deck in decision energy; do
            sed -i -e "s/^XSA   VDD VDD_CLK 0 CLK INP INN OUTP OUTN sa_top$/XSA   VDD VDD_CLK 0 CLK INP INN OUTP OUTN IBIAS sa_top\nVbias VBIAS 0 dc {supply}\nIbias VBIAS IBIAS dc $bias/" \
                "$folder/$deck.sp"
            grep -q "^Ibias VBIAS IBIAS" "$folder/$deck.sp"
        done
        sed -i -e 's/^let perdecision = (evdd + eclk)\/8$/let pbias = -v(vbias)*i(vbias)\nmeas tran ebias integ pbias from=10.5n to=50.5n\nlet evdd = evdd + ebias\nlet perdecision = (evdd + eclk)\/8/' \
            "$folder/energy.sp"
        grep -q "^let evdd = evdd + ebias" "$folder/energy.sp"
    fi
}

run_point() {
    name=$1
    folder="$work/$name"
    (cd "$folder" && ngspice -b decision.sp > decision.log 2>&1) &
    (cd "$folder" && ngspice -b energy.sp > energy.log 2>&1) || true
    wait
    awk -v name="$name" '
        $1 == "result" {
            n++
            ok = ($4 > 0) ? ($6 < 0.81 && $7 > 0.81) : ($6 > 0.81 && $7 < 0.81)
            if (!ok || $5 <= 0) bad++
            if ($5 * 1e12 > slow) slow = $5 * 1e12
        }
        $1 == "energy" { e = $4 * 1e15; seen++ }
        $1 == "decision" { m++; if (($3 > 0) != ($4 > 0.9)) wrong++ }
        END {
            if (n != 2 || seen != 1 || m != 8) { printf "%-12s incomplete\n", name; exit }
            printf "%-12s %10s %10.1f %s\n", name, bad ? "wrong" : sprintf("%.0f", slow), e, wrong ? "wrong" : ""
        }' "$folder/decision.log" "$folder/energy.log"
}

# sweep
echo "decision at ss, 1.62 V, -40 C, $low V (ps); energy at tt, 1.8 V, 27 C, $high V, 5 ns period (fJ)"
printf '%-12s %10s %10s\n' tail "time" energy
for fingers in 2 4 8 16; do
    mkdir -p "$work/clocked$fingers"
    clocked "$fingers" > "$work/clocked$fingers/sa_top.spice"
    make_decks "$work/clocked$fingers" ""
    run_point "clocked$fingers"
done
for current in 25 50 100 200 400; do
    mkdir -p "$work/mirror$current"
    mirror > "$work/mirror$current/sa_top.spice"
    make_decks "$work/mirror$current" "${current}u"
    run_point "mirror$current"
done
