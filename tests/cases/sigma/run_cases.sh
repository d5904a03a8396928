#!/usr/bin/env bash
# Sigma check cases on the model file and the copies' run
set -euo pipefail

omber=${OMBER:-build/bin/omber}
model=${SIGMA_MODEL:-build/model/hd__tt_1v80.leakvar.tsv}
run=${SIGMA_RUN:-build/checks/hd/tt_150C_1v80/sigma}
work=build/tests/sigma
state='!A1&!A2&B1'
failures=0

fail() {
    echo "sigma cases: FAIL $1"
    failures=$((failures + 1))
}

for file in "$model" "$run/OMBER_SIGMA.tsv"; do
    test -f "$file" || { echo "sigma cases: $file is missing; run make check-sigma GRID=centre SAMPLES=100 first"; exit 1; }
done
rm -rf "$work"
mkdir -p "$work"

# Sigma of log10 leakage over the copies (n - 1)
copies_sigma=$(awk -F'\t' 'NR > 1 { value[NR] = log(-($2 + $3) * 1.8) / log(10); sum += value[NR]; n++ }
    END { mean = sum / n; for (r in value) square += (value[r] - mean) ^ 2; printf "%.10g", sqrt(square / (n - 1)) }' \
    "$run/OMBER_SIGMA.tsv")
echo "sigma cases: the copies give sigma $copies_sigma"

# Write a model whose centre row of the state at 150 C carries the given sigma
model_with() {
    local out=$1 sigma=$2
    awk -F'\t' -v OFS='\t' -v state="$state" -v sigma="$sigma" \
        '$6 == state && $7 == 150 && $8 == 0 && $9 == 0 { $14 = sigma } { print }' "$model" > "$out"
}

compare() {
    "$omber" check sigma compare --model "$1" --run "$2" --library hd --kind extracted --cell a21oi_2 \
        --corner tt_150C_1v80 --state "$state" --copies 100
}

# Expect a pass, a FAIL of the check, or an error that stops it
expect() {
    local name=$1 want=$2 model_file=$3 run_dir=$4 output status
    echo "sigma cases: case $name"
    set +e
    output=$(compare "$model_file" "$run_dir" 2>&1)
    status=$?
    set -e
    case $want in
    pass) [ "$status" -eq 0 ] && grep -q '^sigma: pass$' <<< "$output" || fail "$name: $output" ;;
    fail) [ "$status" -eq 1 ] && grep -q '^sigma: FAIL$' <<< "$output" || fail "$name: $output" ;;
    error) [ "$status" -eq 1 ] && grep -q '^omber: error:' <<< "$output" || fail "$name: $output" ;;
    esac
}

# Build one case folder with a copy of the run's table
run_with() {
    mkdir -p "$work/$1"
    cp "$run/OMBER_SIGMA.tsv" "$work/$1/OMBER_SIGMA.tsv"
    echo "$work/$1"
}

# Check the bound just inside and just past either end
for factor in 1.41:pass 1.42:fail 0.71:pass 0.70:fail 2:fail 0.5:fail; do
    value=$(awk -v s="$copies_sigma" -v f="${factor%%:*}" 'BEGIN { printf "%.10g", s * f }')
    model_with "$work/model_${factor%%:*}.tsv" "$value"
    expect "model sigma ${factor%%:*} times the copies'" "${factor##*:}" "$work/model_${factor%%:*}.tsv" "$run"
done

# Check a collapse of the model
model_with "$work/model_collapse.tsv" 0
expect "model sigma collapsed to 0" fail "$work/model_collapse.tsv" "$run"

# Check a collapse of the copies, all drawing the first copy's leakage
collapsed=$(run_with collapsed_copies)
awk -F'\t' -v OFS='\t' 'NR == 2 { vpwr = $2; vpb = $3 } NR > 1 { $2 = vpwr; $3 = vpb } { print }' \
    "$run/OMBER_SIGMA.tsv" > "$collapsed/OMBER_SIGMA.tsv"
expect "copies all equal" fail "$model" "$collapsed"

# Check missing and garbled model files
expect "model file missing" error "$work/none.tsv" "$run"
model_with "$work/model_garbled.tsv" abc
expect "model sigma garbled" error "$work/model_garbled.tsv" "$run"
awk -F'\t' -v state="$state" '!($6 == state && $7 == 150)' "$model" > "$work/model_no_row.tsv"
expect "model row missing" error "$work/model_no_row.tsv" "$run"
awk -F'\t' -v state="$state" '{ print } $6 == state && $7 == 150 { print }' "$model" > "$work/model_twice.tsv"
expect "model row given twice" error "$work/model_twice.tsv" "$run"

# Check missing, short and garbled runs
expect "run missing" error "$model" "$work/no_run"
short=$(run_with short)
head -n 100 "$run/OMBER_SIGMA.tsv" > "$short/OMBER_SIGMA.tsv"
expect "run one copy short" error "$model" "$short"
garbled=$(run_with garbled)
awk -F'\t' -v OFS='\t' 'NR == 5 { $2 = "nan" } { print }' "$run/OMBER_SIGMA.tsv" > "$garbled/OMBER_SIGMA.tsv"
expect "run current garbled" error "$model" "$garbled"
flipped=$(run_with flipped)
awk -F'\t' -v OFS='\t' 'NR == 7 { $4 = 1.79 } { print }' "$run/OMBER_SIGMA.tsv" > "$flipped/OMBER_SIGMA.tsv"
expect "copy output at the wrong rail" error "$model" "$flipped"

# Check the agreeing pair last
expect "model and copies as run" pass "$model" "$run"

if [ "$failures" -gt 0 ]; then
    echo "sigma cases: $failures failed"
    exit 1
fi
echo "sigma cases: all pass"
