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

# Plant an edit in a fresh centre deck of one sample, run it, and require the parse to fail with the given message
planted_failure() {
    local name=$1 edit=$2 planted=$3 message=$4 passed=$5
    mkdir -p "$work/$name"
    cp "$work/good/grid.tsv" "$work/$name/"
    "$omber" deck variability "${deck_args[@]}" --grid centre --samples 1 --out "$work/$name/deck.sp" 2> /dev/null
    sed -i "$edit" "$work/$name/deck.sp"
    grep -q "$planted" "$work/$name/deck.sp" || fail "the planted edit is not in the $name deck"
    run "$work/$name"
    if "$omber" parse "$work/$name" 2> "$work/$name/parse.err"; then
        fail "$passed"
    else
        grep -q "$message" "$work/$name/parse.err" || { cat "$work/$name/parse.err"; fail "wrong failure"; }
        echo "variability: parse failed as it must: $(tail -1 "$work/$name/parse.err")"
    fi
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
planted_failure differs '0,/^altermod x1.x4:phighvt_model.40 wint = .*/s//altermod x1.x4:phighvt_model.40 wint = 9.5e-09/' \
    'wint = 9.5e-09' 'wint_x4 reads 9.5E-09' "a wint read back unlike the value wanted passed the parse"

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
         exit (change > 0.05) ? 0 : 1
     }' "$work/grid/grid.tsv" "$work/grid/OMBER_LEAK.tsv" ||
    fail "the shorter and wider grid corner must leak more than 5% above the centre"

# Both ends of the grid against the kit's own ss and ff sections, whose CD shifts are the grid's ends: the lint and
# wint that the tt deck sets at a grid corner must be those that ngspice loads for that section. The opposite
# corner must not match, so that a flipped sign on either axis fails
echo "variability: case grid ends against the ss and ff sections"
for end in "ss_150C_1v60 5.5:22.5 -5.5:-22.5" "ff_100C_1v95 -5.5:-22.5 5.5:22.5"; do
    read -r corner offsets opposite <<< "$end"
    section=${corner%%_*}
    dir=$work/end_$section
    "$omber" deck variability --library hd --kind extracted --cell a21oi_2 --corner "$corner" --models combined \
        --grid centre --samples 0 --temps 150 --out "$dir/kit/deck.sp" 2> /dev/null
    run "$dir/kit"
    "$omber" parse "$dir/kit" 2> "$dir/kit/parse.err" || { cat "$dir/kit/parse.err"; fail "the $section deck does not parse"; }
    for grid in "$offsets" "$opposite"; do
        "$omber" deck variability "${deck_args[@]}" --grid "$grid" --samples 0 --out "$dir/tt_$grid/deck.sp" 2> /dev/null
        set +e
        awk 'FILENAME ~ /deck.sp$/ && $1 == "*@" && $2 == "OMBER_SECTION" && $3 ~ /^keys=/ {
                 sub(/^values=/, "", $4); count = split($4, names, ",") }
             FILENAME ~ /deck.sp$/ && $1 == "*@" && $2 == "OMBER_CD" && $3 == "want" {
                 for (i = 5; i <= NF; i++) { split($i, pair, "="); wanted[pair[1]] = pair[2] } }
             FILENAME ~ /run.log$/ && $1 == "OMBER_SECTION" && $2 == "load" {
                 for (i = 1; i <= count; i++) loaded[names[i]] = $(i + 2) }
             END {
                 for (i = 1; i <= count; i++) {
                     name = names[i]
                     if (!(name in wanted) || !(name in loaded)) { print "variability: no " name; exit 2 }
                     compared++
                     difference = wanted[name] - loaded[name]
                     if (difference < 0) difference = -difference
                     scale = loaded[name] < 0 ? -loaded[name] : loaded[name]
                     if (difference > 2e-5 * scale) differ++
                 }
                 printf "variability: %d of %d cards differ\n", differ, compared
                 exit (compared == 24 && differ == 0) ? 0 : 1
             }' "$dir/kit/deck.sp" "$dir/tt_$grid/deck.sp" "$dir/kit/run.log"
        status=$?
        set -e
        if [ "$grid" = "$offsets" ] && [ "$status" -ne 0 ]; then
            fail "the tt grid corner $grid does not set the cards that ngspice loads for $section"
        elif [ "$grid" = "$opposite" ] && [ "$status" -ne 1 ]; then
            fail "the tt grid corner $grid must differ from the cards of $section"
        fi
    done
done

# An op that needs a convergence aid fails a deck whose ops share a reset, even where the aid completes
echo "variability: case convergence aid"
planted_failure aid '0,/^option gmin=.*/s//& noopiter/' 'noopiter' 'ngspice needed a convergence aid' \
    "a run whose ops went through gmin stepping passed the parse"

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
