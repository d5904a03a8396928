#!/usr/bin/env bash
# Variability deck cases with ngspice
set -euo pipefail

omber=${OMBER:-build/bin/omber}
work=build/tests/variability
netlist=build/netlist/hd/extracted/sky130_fd_sc_hd__a21oi_2.spice
deck_args=(--library hd --kind extracted --cell a21oi_2 --corner tt_150C_1v80 --models combined --temps 125,137.5,150)
failures=0

run() {
    local dir=$1
    echo "variability: ngspice in $dir"
    (cd "$dir" && OMP_NUM_THREADS=1 ngspice -n -b -o run.log deck.sp > ngspice.out 2>&1) || true
}

fail() {
    echo "variability: FAIL $1"
    failures=$((failures + 1))
}

test -f "$netlist" || { echo "variability: $netlist is missing; make it first"; exit 1; }
rm -rf "$work"

# Check one centre sample, then the equal pull-ups X5 and X9 nominal and in sample 1
echo "variability: case good run, equal devices"
"$omber" deck variability "${deck_args[@]}" --grid centre --samples 1 --out "$work/good/deck.sp" 2> /dev/null
probe=$(mktemp)
cat > "$probe" <<'SPICE'
* delvto of two equal pull-ups, nominal and in sample 1
alterparam MC_MM_SWITCH=0
setseed 1000
reset
op
let nominal_x5 = @m.x1.x5.msky130_fd_pr__pfet_01v8_hvt[delvto]
let nominal_x9 = @m.x1.x9.msky130_fd_pr__pfet_01v8_hvt[delvto]
echo "EQUAL nominal $&nominal_x5 $&nominal_x9"
destroy all
alterparam MC_MM_SWITCH=1
setseed 1001
reset
op
let drawn_x5 = @m.x1.x5.msky130_fd_pr__pfet_01v8_hvt[delvto]
let drawn_x9 = @m.x1.x9.msky130_fd_pr__pfet_01v8_hvt[delvto]
echo "EQUAL sample $&drawn_x5 $&drawn_x9"
destroy all
SPICE
sed -i "/^quit$/e cat $probe" "$work/good/deck.sp"
rm -f "$probe"
run "$work/good"
"$omber" parse "$work/good" 2> "$work/good/parse.err" || { cat "$work/good/parse.err"; fail "the unchanged centre deck does not parse"; }
awk '$1 == "EQUAL" { print }' "$work/good/run.log"
awk '$1 == "EQUAL" && $2 == "nominal" { seen++; if ($3 != $4) bad = 1 }
     $1 == "EQUAL" && $2 == "sample" { seen++; if ($3 == $4) bad = 1 }
     END { exit (seen == 2 && !bad) ? 0 : 1 }' "$work/good/run.log" ||
    fail "equal pull-ups X5 and X9 must match nominally and differ in sample 1"

# Set one wint to another value than the deck wants
echo "variability: case read-back differs"
mkdir -p "$work/differs"
cp "$work/good/grid.tsv" "$work/differs/"
"$omber" deck variability "${deck_args[@]}" --grid centre --samples 1 --out "$work/differs/deck.sp" 2> /dev/null
sed -i '0,/^altermod x1.x4:phighvt_model.40 wint = .*/s//altermod x1.x4:phighvt_model.40 wint = 9.5e-09/' "$work/differs/deck.sp"
grep -q 'wint = 9.5e-09' "$work/differs/deck.sp" || fail "the planted wint is not in the deck"
run "$work/differs"
if "$omber" parse "$work/differs" 2> "$work/differs/parse.err"; then
    fail "a wint read back unlike the value wanted passed the parse"
else
    grep -q 'wint_x4 reads 9.5E-09' "$work/differs/parse.err" || { cat "$work/differs/parse.err"; fail "wrong failure"; }
    echo "variability: parse failed as it must: $(tail -1 "$work/differs/parse.err")"
fi

# A1&A2&!B1 at 150 C, nominal, at the grid corner dpoly -5.5 nm, dactive -22.5 nm against the centre
echo "variability: case CD-sensitive state"
"$omber" deck variability "${deck_args[@]}" --grid full --samples 0 --out "$work/grid/deck.sp" 2> /dev/null
run "$work/grid"
"$omber" parse "$work/grid" 2> "$work/grid/parse.err" || { cat "$work/grid/parse.err"; fail "the full grid does not parse"; }
awk -F'\t' 'FNR == 1 { next }
     FILENAME ~ /grid.tsv$/ { if ($2 == -5.5 && $3 == -22.5) corner = $1; if ($2 == 0 && $3 == 0) centre = $1; next }
     $2 == 0 && $4 == 150 && $5 == "A1&A2&!B1" { power[$1] = -($6 + $7) * $3 }
     END {
         if (corner == "" || centre == "" || !(corner in power) || !(centre in power)) { print "no corner or centre row"; exit 1 }
         change = power[corner] / power[centre] - 1
         printf "variability: A1&A2&!B1 150 C corner %.4g W, centre %.4g W, change %+.1f%%\n", power[corner], power[centre], 100 * change
         exit (change > 0.05 || change < -0.05) ? 0 : 1
     }' "$work/grid/grid.tsv" "$work/grid/OMBER_LEAK.tsv" || fail "the grid corner is within 5% of the centre"

# Anchor with two samples against the plain leakage deck on the same leakage corner
echo "variability: case anchor on the leakage corner"
anchor_args=(--library hd --kind extracted --cell a21oi_2 --corner tt_150C_1v80 --models leakage_corner)
"$omber" deck variability "${anchor_args[@]}" --grid centre --samples 2 --temps 125,137.5,150 \
    --out "$work/anchor/deck.sp" 2> /dev/null
if grep -q '^altermod' "$work/anchor/deck.sp"; then fail "the anchor deck offsets the leakage corner's cards"; fi
"$omber" deck leakage --library hd --kind extracted --cell a21oi_2 --corner tt_150C_1v80 --models leakage_corner \
    --temps 125,150 --out "$work/nominal/deck.sp" 2> /dev/null
for dir in anchor nominal; do
    run "$work/$dir"
    "$omber" parse "$work/$dir" 2> "$work/$dir/parse.err" || { cat "$work/$dir/parse.err"; fail "the $dir deck does not parse"; }
done
awk -F'\t' 'FNR == 1 { next }
     FILENAME ~ /nominal/ { plain[$4 " " $5] = -($6 + $7) * $3; next }
     { power[$2 " " $4 " " $5] = -($6 + $7) * $3 }
     END {
         for (key in plain) {
             compared++
             error = power["0 " key] / plain[key] - 1
             if (error > worst) worst = error
             if (-error > worst) worst = -error
         }
         for (key in power) {
             if (substr(key, 1, 2) != "1 ") continue
             split(key, part, " ")
             other = "2 " part[2] " " part[3]
             pairs++
             if (power[key] != power[other]) differ++
         }
         printf "variability: sample 0 against the plain deck at %d points, worst %.3g%%; samples 1 and 2 differ at %d of %d\n",
             compared, 100 * worst, differ, pairs
         exit (compared == 16 && worst <= 0.001 && pairs == 24 && differ == pairs) ? 0 : 1
     }' "$work/nominal/OMBER_LEAK.tsv" "$work/anchor/OMBER_LEAK.tsv" ||
    fail "sample 0 must equal the plain deck within 0.1% and samples 1 and 2 must differ"

# Refuse a grid or a model family that the anchor cannot take
echo "variability: case anchor usage"
for bad in "--grid full --models leakage_corner" "--grid centre --models nokit"; do
    # shellcheck disable=SC2086
    if "$omber" deck variability --library hd --kind extracted --cell a21oi_2 --corner tt_150C_1v80 $bad \
        --samples 1 --temps 125 --out "$work/refused/deck.sp" 2> "$work/refused.err"; then
        fail "omber deck variability took $bad"
    else
        echo "variability: refused $bad: $(head -1 "$work/refused.err")"
    fi
done

if [ "$failures" -ne 0 ]; then
    echo "variability: $failures case(s) failed"
    exit 1
fi
echo "variability: all cases passed"
