#!/usr/bin/env bash
# Benchmark deck and check cases with ngspice
set -euo pipefail

omber=${OMBER:-build/bin/omber}
work=build/tests/bench
netlist=build/netlist/hd/extracted/sky130_fd_sc_hd__a21oi_2.spice
deck_args=(--library hd --kind extracted --cell a21oi_2 --corner tt_150C_1v80 --models combined --temps 125,137.5,150)
failures=0

fail() {
    echo "bench: FAIL $1"
    failures=$((failures + 1))
}

run() {
    local dir=$1
    echo "bench: ngspice in $dir"
    (cd "$dir" && OMP_NUM_THREADS=1 ngspice -n -b -o run.log deck.sp > ngspice.out 2>&1) || fail "ngspice failed in $dir"
}

expect_pass() {
    local name=$1
    shift
    if "$@" > "$work/out.txt" 2>&1; then
        echo "bench: $name passes: $(tail -1 "$work/out.txt")"
    else
        cat "$work/out.txt"
        fail "$name must pass"
    fi
}

expect_failure() {
    local name=$1
    shift
    if "$@" > "$work/out.txt" 2>&1; then
        cat "$work/out.txt"
        fail "$name must fail"
    else
        echo "bench: $name fails as it must: $(tail -1 "$work/out.txt")"
    fi
}

# Scale the first value of the first result line of a log
scaled_log() {
    awk -v factor="$1" '!done && $1 == "OMBER_LEAK" { $7 = sprintf("%.9E", $7 * factor); done = 1 } { print }' "$2"
}

test -f "$netlist" || { echo "bench: $netlist is missing; make it first"; exit 1; }
rm -rf "$work"
mkdir -p "$work"

# Derive the decks of three samples and run each variant
echo "bench: case good derivation"
decks=$work/decks
"$omber" deck variability "${deck_args[@]}" --grid centre --samples 3 --out "$decks/grid/deck.sp" 2> /dev/null
expect_pass "derivation of a three-sample deck" scripts/bench-decks "$decks/grid/deck.sp" "2" "1 3"
for variant in grid load bare fresh_2 old; do
    run "$decks/$variant"
    "$omber" parse "$decks/$variant" > /dev/null 2> "$decks/$variant/parse.err" ||
        { cat "$decks/$variant/parse.err"; fail "the $variant run does not parse"; }
done
reference=$decks/grid/run.log
expect_pass "fresh sample 2 against the grid point" scripts/bench-check same "$reference" "$decks/fresh_2/run.log" 2
expect_pass "old form of samples 1 and 3 against the grid point" \
    scripts/bench-check same "$reference" "$decks/old/run.log" "1 3"
expect_pass "bare ops against the grid point" scripts/bench-check ops "$reference" "$decks/bare/run.log"

# Seed the fresh sample as its neighbour
echo "bench: case fresh sample seeded as sample 3"
cp -r "$decks/fresh_2" "$decks/neighbour"
sed -i 's/^let seed = 1000 + \$sample$/let seed = 1001 + $sample/' "$decks/neighbour/deck.sp"
grep -q '^let seed = 1001 + \$sample$' "$decks/neighbour/deck.sp" || fail "the planted seed is not in the deck"
run "$decks/neighbour"
expect_failure "a fresh sample seeded as its neighbour" scripts/bench-check same "$reference" "$decks/neighbour/run.log" 2

# Move one value just inside and just past 1e-6 relative, either way
echo "bench: case limit of 1e-6"
logs=$work/logs
mkdir -p "$logs"
for factor in 1.0000005 0.9999995 1.000002 0.999998; do
    scaled_log "$factor" "$decks/fresh_2/run.log" > "$logs/$factor.log"
done
expect_pass "a value 5e-7 above" scripts/bench-check same "$reference" "$logs/1.0000005.log" 2
expect_pass "a value 5e-7 below" scripts/bench-check same "$reference" "$logs/0.9999995.log" 2
expect_failure "a value 2e-6 above" scripts/bench-check same "$reference" "$logs/1.000002.log" 2
expect_failure "a value 2e-6 below" scripts/bench-check same "$reference" "$logs/0.999998.log" 2

# Drop, repeat and garble result lines
echo "bench: case result lines"
awk '$1 == "OMBER_LEAK" { last = NR } { line[NR] = $0 } END { for (i = 1; i <= NR; ++i) if (i != last) print line[i] }' \
    "$decks/bare/run.log" > "$logs/bare_short.log"
awk '{ print } $1 == "OMBER_LEAK" && !done { print; done = 1 }' "$decks/bare/run.log" > "$logs/bare_repeated.log"
sed '0,/^OMBER_LEAK \(.*\) -\([0-9]\)\./s//OMBER_LEAK \1 -\2x./' "$decks/fresh_2/run.log" > "$logs/garbled.log"
grep -q '^OMBER_LEAK .*x\.' "$logs/garbled.log" || fail "the planted garbled value is not in the log"
: > "$logs/empty.log"
expect_failure "a bare run one op short" scripts/bench-check ops "$reference" "$logs/bare_short.log"
expect_failure "a bare run with a repeated op" scripts/bench-check ops "$reference" "$logs/bare_repeated.log"
expect_failure "a garbled value" scripts/bench-check same "$reference" "$logs/garbled.log" 2
expect_failure "a sample the run lacks" scripts/bench-check same "$reference" "$decks/fresh_2/run.log" "2 3"
expect_failure "an empty run" scripts/bench-check same "$reference" "$logs/empty.log" 2
expect_failure "a missing run" scripts/bench-check ops "$reference" "$logs/missing.log"

# Garble the deck, which must leave no variant behind
echo "bench: case garbled decks"
garbled=$work/garbled
source=$decks/grid/deck.sp
mkdir -p "$garbled"
garble() {
    local name=$1 program=$2
    local dir=$garbled/${1// /_}
    mkdir -p "$dir/grid"
    cp "$decks/grid/grid.tsv" "$dir/grid/"
    sed "$program" "$source" > "$dir/grid/deck.sp"
    cmp -s "$source" "$dir/grid/deck.sp" && fail "the garbling of $name left the deck unchanged"
    expect_failure "a deck with $name" scripts/bench-decks "$dir/grid/deck.sp" "2" "1"
    [ ! -e "$dir/bare" ] || fail "a deck with $name left a bare deck behind"
}
garble "no samples loop" '/^foreach sample /d'
garble "no quit" '/^quit$/,$d'
garble "a gap in its samples" 's/^foreach sample 1 2 3$/foreach sample 1 3/'
garble "another title" '1s/.*/* leakage deck/'
garble "an op without its result line" '$!N; /^op\necho "OMBER_LEAK 0 \$sample /s/\necho.*//; P; D'
garble "no altermod in its samples loop" '/^foreach sample /,/^quit$/{/^altermod /d}'
mkdir -p "$garbled/empty/grid"
: > "$garbled/empty/grid/deck.sp"
expect_failure "an empty deck" scripts/bench-decks "$garbled/empty/grid/deck.sp" "2" "1"
expect_failure "a missing deck" scripts/bench-decks "$garbled/missing/grid/deck.sp" "2" "1"
expect_failure "a fresh sample past the last" scripts/bench-decks "$source" "4" "1"
expect_failure "an old sample given twice" scripts/bench-decks "$source" "2" "1 1"
"$omber" deck variability "${deck_args[@]}" --grid full --samples 1 --out "$garbled/full/grid/deck.sp" 2> /dev/null
expect_failure "the full grid" scripts/bench-decks "$garbled/full/grid/deck.sp" "1" "1"

# Compute figures of synthetic runs in either order, at the limits and garbled
echo "bench: case figures"
figures=$work/figures
mkdir -p "$figures"
runs_table() {
    local grid_times=$1 bare_time=${2:-6.5} bare_ops=${3:-2448}
    printf 'variant\trepeat\twall_s\tcpu_s\tmax_rss_kb\tops\tresets\n'
    local repeat=0
    for grid_time in $grid_times; do
        repeat=$((repeat + 1))
        printf 'grid\t%s\t%s\t%s\t80000\t2448\t102\n' "$repeat" "$grid_time" "$grid_time"
        printf 'load\t%s\t%s\t4.4\t79000\t0\t0\n' "$repeat" "$(echo "4.0 4.5 5.0" | cut -d' ' -f"$repeat")"
        printf 'bare\t%s\t%s\t6.4\t79000\t%s\t1\n' "$repeat" "$bare_time" "$bare_ops"
        printf 'fresh_1\t%s\t4.8\t4.7\t79000\t24\t1\n' "$repeat"
        printf 'fresh_2\t%s\t5.0\t4.9\t79000\t24\t1\n' "$repeat"
        printf 'old\t%s\t12.0\t11.9\t79000\t120\t120\n' "$repeat"
    done
}
runs_table "11.0 12.0 11.5" > "$figures/good.tsv"
(head -1 "$figures/good.tsv"; tail -n +2 "$figures/good.tsv" | sort -r) > "$figures/reordered.tsv"
expect_pass "figures of three repeats" scripts/bench-figures "$figures/good.tsv" 30
grep -qx $'grid_point\t7\ts' "$work/out.txt" || fail "the grid point of medians 11.5 s and 4.5 s is not 7 s"
scripts/bench-figures "$figures/good.tsv" 30 > "$figures/good.out"
expect_pass "figures of the same runs in another order" scripts/bench-figures "$figures/reordered.tsv" 30
scripts/bench-figures "$figures/reordered.tsv" 30 | cmp -s - "$figures/good.out" ||
    fail "the order of the runs changes the figures"
runs_table "12.0 4.5 4.5" 4.4 > "$figures/at_load.tsv"
runs_table "12.0 4.52 4.52" 4.51 > "$figures/past_load.tsv"
runs_table "12.0 6.5 6.5" 6.5 > "$figures/at_bare.tsv"
runs_table "12.0 6.51 6.51" 6.5 > "$figures/past_bare.tsv"
runs_table "11.0 12.0 11.5" 6.5 2447 > "$figures/bare_short.tsv"
expect_failure "a grid point as long as the load" scripts/bench-figures "$figures/at_load.tsv" 30
expect_pass "a grid point and bare ops just past the load" scripts/bench-figures "$figures/past_load.tsv" 30
expect_failure "a grid point as long as its bare ops" scripts/bench-figures "$figures/at_bare.tsv" 30
expect_pass "a grid point just past its bare ops" scripts/bench-figures "$figures/past_bare.tsv" 30
expect_failure "a bare run one op short" scripts/bench-figures "$figures/bare_short.tsv" 30
sed '/^fresh_2\t2\t/d' "$figures/good.tsv" > "$figures/missing.tsv"
expect_failure "a missing run" scripts/bench-figures "$figures/missing.tsv" 30
sed 's/^old\t2\t12.0\t/old\t2\t12,0\t/' "$figures/good.tsv" > "$figures/garbled.tsv"
expect_failure "a garbled time" scripts/bench-figures "$figures/garbled.tsv" 30
(cat "$figures/good.tsv"; sed -n '2p' "$figures/good.tsv") > "$figures/twice.tsv"
expect_failure "a run given twice" scripts/bench-figures "$figures/twice.tsv" 30
expect_failure "a garbled grid point count" scripts/bench-figures "$figures/good.tsv" 3O

if [ "$failures" -ne 0 ]; then
    echo "bench: $failures case(s) failed"
    exit 1
fi
echo "bench: all cases passed"
