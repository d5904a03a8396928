#!/usr/bin/env bash
# Timed-path cases with OpenSTA and the built omber

set -u

cd "$(dirname "$0")/../../.."
here=tests/cases/paths
omber=${OMBER:-build/bin/omber}
script=sta/timed_path.tcl
stages='a21oi_1:A1:A2&!B1 a21oi_1:B1:!A1&A2 inv_1:A:-'
slew=0.055
load=0.0125
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
failures=0

# Time a netlist of the case library with OpenSTA
run_sta() {
  local verilog=$1 out=$2
  shift 2
  env OMBER_LIB="$here/nokit_path.lib" OMBER_VERILOG="$verilog" OMBER_TOP=timed_path OMBER_SLEW=$slew \
    OMBER_LOAD=$load "$@" sta -no_init -no_splash -exit "$script" > "$out" 2>&1
}

# Write a run folder whose path delays are OpenSTA's arrivals divided by the given ratios
make_run() {
  local dir=$1 log=$2 rise_ratio=$3 fall_ratio=$4
  mkdir -p "$dir"
  cp "$here/deck_stub.sp" "$dir/deck.sp"
  awk -v rise="$rise_ratio" -v fall="$fall_ratio" '
    $1 == "OMBER_STA_STAGE" { sum[$2] += $11; node[$2, $3] = sum[$2] }
    $1 == "OMBER_STA_PATH" { arrival[$2] = $3 }
    END {
      print "edge\tdelay\tarrival_node1\tarrival_node2\tv_end"
      printf "rise\t%.9e\t%.9e\t%.9e\t0.001\n", arrival["rise"] / rise, node["rise", 1] / rise, node["rise", 2] / rise
      printf "fall\t%.9e\t%.9e\t%.9e\t1.799\n", arrival["fall"] / fall, node["fall", 1] / fall, node["fall", 2] / fall
    }' "$log" > "$dir/OMBER_PATH.tsv"
}

# Compare one run with one OpenSTA log and check the exit status
expect_compare() {
  local name=$1 expected=$2 log=$3 dir=$4
  "$omber" check paths compare --lib "$here/nokit_path.lib" --stages "$stages" --slew $slew --load $load \
    --sta-log "$log" --run "$dir" > "$scratch/compare.out" 2>&1
  local status=$?
  if [ "$status" -eq "$expected" ]; then
    echo "PASS $name: exit $status ($(tail -n 1 "$scratch/compare.out"))"
  else
    echo "FAIL $name: exit $status, expected $expected"
    cat "$scratch/compare.out"
    failures=$((failures + 1))
  fi
}

# Check that a bad setup makes the script exit non-zero
expect_sta_failure() {
  local name=$1
  shift
  if run_sta "$@"; then
    echo "FAIL $name: script exited zero"
    failures=$((failures + 1))
  else
    echo "PASS $name: $(grep 'timed_path: error' "$2" | head -n 1)"
  fi
}

echo "Timing the case chain with OpenSTA"
if ! run_sta "$here/nokit_path.v" "$scratch/sta.log"; then
  echo "FAIL OpenSTA on the case chain: script exited non-zero"
  cat "$scratch/sta.log"
  exit 1
fi
if diff <(grep '^OMBER_STA_' "$scratch/sta.log") <(grep '^OMBER_STA_' "$here/sta_nokit.txt") > "$scratch/diff"; then
  echo "PASS OpenSTA's result lines equal sta_nokit.txt"
else
  echo "FAIL OpenSTA's result lines differ from sta_nokit.txt"
  cat "$scratch/diff"
  failures=$((failures + 1))
fi
if grep -qx 'OMBER_STA_ARC rise 2 !A1\*A2 enabled' "$scratch/sta.log" &&
   [ "$(grep -c '^OMBER_STA_ARC rise 2 .* disabled$' "$scratch/sta.log")" -eq 2 ]; then
  echo "PASS OpenSTA leaves stage 2's !A1&A2 arc alone enabled"
else
  echo "FAIL OpenSTA does not leave stage 2's !A1&A2 arc alone enabled"
  failures=$((failures + 1))
fi

echo "Comparing with made-up ngspice runs"
make_run "$scratch/equal" "$scratch/sta.log" 1 1
expect_compare "equal delays" 0 "$scratch/sta.log" "$scratch/equal"
make_run "$scratch/rise_inside" "$scratch/sta.log" 1.0999 1
expect_compare "rise 9.99% above ngspice" 0 "$scratch/sta.log" "$scratch/rise_inside"
make_run "$scratch/rise_past" "$scratch/sta.log" 1.1001 1
expect_compare "rise 10.01% above ngspice" 1 "$scratch/sta.log" "$scratch/rise_past"
make_run "$scratch/fall_inside" "$scratch/sta.log" 1 0.9001
expect_compare "fall 9.99% below ngspice" 0 "$scratch/sta.log" "$scratch/fall_inside"
make_run "$scratch/fall_past" "$scratch/sta.log" 1 0.8999
expect_compare "fall 10.01% below ngspice" 1 "$scratch/sta.log" "$scratch/fall_past"

echo "Checking that missing and garbled inputs fail"
expect_compare "missing OpenSTA log" 1 "$scratch/none.log" "$scratch/equal"
: > "$scratch/empty.log"
expect_compare "empty OpenSTA log" 1 "$scratch/empty.log" "$scratch/equal"
grep -v '^OMBER_STA_PATH fall' "$scratch/sta.log" > "$scratch/no_fall.log"
expect_compare "no fall path line" 1 "$scratch/no_fall.log" "$scratch/equal"
sed 's/^\(OMBER_STA_STAGE rise 2 .*\) \([0-9.e+-]*\)$/\1 0.07x/' "$scratch/sta.log" > "$scratch/garbled.log"
expect_compare "garbled increment" 1 "$scratch/garbled.log" "$scratch/equal"
sed 's/^OMBER_STA_ARC fall 2 !A1\*A2 enabled$/OMBER_STA_ARC fall 2 !A1*A2/' "$scratch/sta.log" > "$scratch/short.log"
expect_compare "arc line short of a field" 1 "$scratch/short.log" "$scratch/equal"
mkdir -p "$scratch/no_measure"
cp "$here/deck_stub.sp" "$scratch/no_measure/deck.sp"
cut -f 1,2,4,5 "$scratch/equal/OMBER_PATH.tsv" > "$scratch/no_measure/OMBER_PATH.tsv"
expect_compare "missing ngspice measure" 1 "$scratch/sta.log" "$scratch/no_measure"
mkdir -p "$scratch/no_table"
cp "$here/deck_stub.sp" "$scratch/no_table/deck.sp"
expect_compare "no parsed ngspice table" 1 "$scratch/sta.log" "$scratch/no_table"
make_run "$scratch/other_slew" "$scratch/sta.log" 1 1
sed -i 's/input slew 0.055/input slew 0.06/' "$scratch/other_slew/deck.sp"
expect_compare "run of another slew" 1 "$scratch/sta.log" "$scratch/other_slew"

echo "Checking stage 1 against a swapped edge"
# Swap stage 1's increments between the edges and move each arrival with them
awk '
  NR == FNR { if ($1 == "OMBER_STA_STAGE" && $3 == 1) increment[$2] = $11; next }
  $1 == "OMBER_STA_STAGE" && $3 == 1 { other = $2 == "rise" ? "fall" : "rise"; $11 = increment[other] }
  $1 == "OMBER_STA_PATH" { other = $2 == "rise" ? "fall" : "rise"; $3 = sprintf("%.9e", $3 + increment[other] - increment[$2]) }
  { print }' "$scratch/sta.log" "$scratch/sta.log" > "$scratch/swapped.log"
expect_compare "stage 1 edges swapped" 1 "$scratch/swapped.log" "$scratch/equal"
if grep -q 'stage 1 from cell_fall on the rise input edge: .* FAIL: cell_fall misses' "$scratch/compare.out"; then
  echo "PASS the swapped edge fails on stage 1's table"
else
  echo "FAIL the swapped edge does not fail on stage 1's table"
  cat "$scratch/compare.out"
  failures=$((failures + 1))
fi

echo "Checking that OpenSTA's arc follows the side constants"
sed 's/stage2 (.A1(1'"'"'b0), .A2(1'"'"'b1)/stage2 (.A1(1'"'"'b1), .A2(1'"'"'b0)/' "$here/nokit_path.v" > "$scratch/other_side.v"
if run_sta "$scratch/other_side.v" "$scratch/other_side.log" &&
   grep -qx 'OMBER_STA_ARC rise 2 A1\*!A2 enabled' "$scratch/other_side.log"; then
  echo "PASS A1=1, A2=0 leaves the A1&!A2 arc enabled"
else
  echo "FAIL A1=1, A2=0 does not leave the A1&!A2 arc enabled"
  failures=$((failures + 1))
fi
make_run "$scratch/other_side" "$scratch/other_side.log" 1 1
expect_compare "netlist of another side state" 1 "$scratch/other_side.log" "$scratch/other_side"

echo "Checking that the script refuses bad inputs"
expect_sta_failure "empty OMBER_LOAD" "$here/nokit_path.v" "$scratch/refused.log" OMBER_LOAD=
expect_sta_failure "slew that is no number" "$here/nokit_path.v" "$scratch/refused.log" OMBER_SLEW=fast
expect_sta_failure "missing Verilog file" "$scratch/none.v" "$scratch/refused.log"
sed 's/module timed_path (path_in, path_out);/module timed_path (path_in, side, path_out);\n  input side;/; s/stage2 (.A1(1'"'"'b0)/stage2 (.A1(side)/' \
  "$here/nokit_path.v" > "$scratch/side_port.v"
expect_sta_failure "side input as a port" "$scratch/side_port.v" "$scratch/refused.log"
sed 's/nokit__inv_1 stage3/nokit__buf_1 stage3/' "$here/nokit_path.v" > "$scratch/unknown_cell.v"
expect_sta_failure "unknown cell" "$scratch/unknown_cell.v" "$scratch/refused.log"

echo "Checking listed misses and the corner's report"
# Run the comparison with more options and check the exit status and the last line
expect_listed() {
  local name=$1 expected=$2 last=$3 log=$4 dir=$5
  shift 5
  "$omber" check paths compare --lib "$here/nokit_path.lib" --stages "$stages" --slew $slew --load $load \
    --sta-log "$log" --run "$dir" "$@" > "$scratch/listed.out" 2>&1
  local status=$?
  if [ "$status" -eq "$expected" ] && grep -qxF "$last" "$scratch/listed.out"; then
    echo "PASS $name: exit $status ($last)"
  else
    echo "FAIL $name: exit $status, expected $expected and the line '$last'"
    cat "$scratch/listed.out"
    failures=$((failures + 1))
  fi
}
stage_key='own:paths:hd/tt_025C_1v80/nokit_0.055'
path_key='missed-path:nokit__a21oi_1/tt_025C_1v80/B1-Y'
printf '%s   listed miss of the stage bound, made up for the cases\n%s   left out, made up for the cases\n' \
  "$stage_key" "$path_key" > "$scratch/pending"
: > "$scratch/empty_pending"
# Stage 1 ends 11% early in ngspice, so stages 1 and 2 miss while the path delay is unchanged
make_run "$scratch/stage_past" "$scratch/sta.log" 1 1
awk -F'\t' -v OFS='\t' 'NR > 1 { $3 = $3 / 1.11 } { print }' "$scratch/equal/OMBER_PATH.tsv" \
  > "$scratch/stage_past/OMBER_PATH.tsv"
expect_listed "stage past the bound, no key" 1 "paths: FAIL" "$scratch/sta.log" "$scratch/stage_past"
expect_listed "stage past the bound, key not listed" 1 "paths: FAIL" "$scratch/sta.log" "$scratch/stage_past" \
  --stage-key "$stage_key" --pending "$scratch/empty_pending"
expect_listed "stage past the bound, key listed" 0 "paths: listed miss" "$scratch/sta.log" "$scratch/stage_past" \
  --stage-key "$stage_key" --pending "$scratch/pending" --case nokit_0.055 --label written \
  --row "$scratch/stage_row.tsv"
expect_listed "stages within the bound, key listed" 1 "paths: FAIL" "$scratch/sta.log" "$scratch/equal" \
  --stage-key "$stage_key" --pending "$scratch/pending"
expect_listed "path past the bound, stage key listed" 1 "paths: FAIL" "$scratch/sta.log" "$scratch/rise_past" \
  --stage-key "$stage_key" --pending "$scratch/pending"
expect_listed "stage key without a pending list" 2 "omber: usage error: option --pending is required" "$scratch/sta.log" \
  "$scratch/stage_past" --stage-key "$stage_key"
expect_listed "left-out arcs past the bound" 0 "paths: listed miss" "$scratch/sta.log" "$scratch/rise_past" \
  --listed-path "$path_key" --pending "$scratch/pending" --case b1_0.055 --label "check copy" \
  --row "$scratch/miss_row.tsv"
expect_listed "left-out arcs within the bound" 0 "paths: pass" "$scratch/sta.log" "$scratch/equal" \
  --listed-path "$path_key" --pending "$scratch/pending" --case b1_0.05 --label "check copy" \
  --row "$scratch/within_row.tsv"
expect_listed "left-out arcs not listed" 1 "paths: FAIL" "$scratch/sta.log" "$scratch/rise_past" \
  --listed-path "$path_key" --pending "$scratch/empty_pending"
expect_listed "both keys" 2 "omber: usage error: give --listed-path or --stage-key, not both" "$scratch/sta.log" "$scratch/rise_past" \
  --listed-path "$path_key" --stage-key "$stage_key" --pending "$scratch/pending"

# The corner's report needs one case that misses for each missed-path row of the corner
expect_report() {
  local name=$1 expected=$2
  shift 2
  "$omber" check paths report --pending "$scratch/pending" --corner tt_025C_1v80 --title "Timed paths of nokit" \
    --made "Made by the cases." --report "$scratch/report.md" "$@" > "$scratch/report.out" 2>&1
  local status=$?
  if [ "$status" -eq "$expected" ]; then
    echo "PASS $name: exit $status ($(tail -n 1 "$scratch/report.out"))"
  else
    echo "FAIL $name: exit $status, expected $expected"
    cat "$scratch/report.out"
    failures=$((failures + 1))
  fi
}
# Rows of the same chain moved to the first and the last slew of its tables, so that the chain spans them
awk -F'\t' -v OFS='\t' '/^#/ || $1 == "case" { print; next } { $1 = "nokit_first"; $4 = $6; print }' \
  "$scratch/stage_row.tsv" > "$scratch/first_row.tsv"
awk -F'\t' -v OFS='\t' '/^#/ || $1 == "case" { print; next } { $1 = "nokit_last"; $4 = $7; print }' \
  "$scratch/stage_row.tsv" > "$scratch/last_row.tsv"
expect_report "rows with a listed miss of each key" 0 "$scratch/stage_row.tsv" "$scratch/miss_row.tsv" \
  "$scratch/within_row.tsv" "$scratch/first_row.tsv" "$scratch/last_row.tsv"
if grep -q '^| b1_0.055 | check copy |.*| listed miss |$' "$scratch/report.md"; then
  echo "PASS the report names the listed miss"
else
  echo "FAIL the report does not name the listed miss"
  failures=$((failures + 1))
fi
expect_report "a missed-path key whose case passes" 1 "$scratch/stage_row.tsv" "$scratch/within_row.tsv" \
  "$scratch/first_row.tsv" "$scratch/last_row.tsv"
expect_report "a chain short of its tables' last slew" 1 "$scratch/stage_row.tsv" "$scratch/miss_row.tsv" \
  "$scratch/first_row.tsv"
expect_report "a missing row file" 1 "$scratch/stage_row.tsv" "$scratch/miss_row.tsv" "$scratch/first_row.tsv" \
  "$scratch/last_row.tsv" "$scratch/none_row.tsv"
sed 's/\tlisted miss$/\tlisted/' "$scratch/miss_row.tsv" > "$scratch/garbled_row.tsv"
expect_report "a garbled row file" 1 "$scratch/stage_row.tsv" "$scratch/garbled_row.tsv" "$scratch/first_row.tsv" \
  "$scratch/last_row.tsv"
expect_report "no row files" 2
cp "$scratch/pending" "$scratch/pending.kept"
printf 'missed-path:nokit__a21oi_1/tt_025C_1v80/B1   garbled, made up for the cases\n' >> "$scratch/pending"
expect_report "a garbled missed-path row" 1 "$scratch/stage_row.tsv" "$scratch/miss_row.tsv" \
  "$scratch/first_row.tsv" "$scratch/last_row.tsv"
mv "$scratch/pending.kept" "$scratch/pending"

echo "paths cases: $failures failed"
[ "$failures" -eq 0 ]
