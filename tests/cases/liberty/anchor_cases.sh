#!/usr/bin/env bash
# Anchor cases of omber liberty cell
set -euo pipefail

omber=${OMBER:-build/bin/omber}
work=build/tests/anchor
anchor=$1
library=$2
check_copy=$3
shift 3
cell_args=("$@")
failures=0

fail() {
    echo "anchor: FAIL $1"
    failures=$((failures + 1))
}

# Write an edited anchor with an awk program over its data rows
edit() {
    local name=$1 program=$2
    awk -F'\t' -v OFS='\t' "/^#/ || \$1 == \"library\" { print; next } $program" "$anchor" > "$work/$name.tsv"
}

run_cell() {
    local name=$1
    "$omber" liberty cell "${cell_args[@]}" --anchor "$work/$name.tsv" --out "$work/$name.lib" \
        --check-out "$work/$name.check.lib" --misses "$work/$name.misses" 2> "$work/$name.err"
}

accept() {
    echo "anchor: case $1"
    run_cell "$1" || { cat "$work/$1.err"; fail "$1 was refused"; }
}

refuse() {
    echo "anchor: case $1"
    if run_cell "$1"; then
        fail "$1 was taken"
    elif ! grep -q -- "$2" "$work/$1.err"; then
        cat "$work/$1.err"
        fail "$1 failed for another reason"
    else
        echo "anchor: refused as it must: $(grep -m 1 -- "$2" "$work/$1.err")"
    fi
}

rm -rf "$work"
mkdir -p "$work"

# Check the value against mean_w and nominal_value against sample 0
edit good '{ print }'
accept good
awk -F'\t' '$1 == "hd" && $7 == 150 && $6 == "!A1&!A2&B1" { printf "%.6g %.6g\n", $16 * 1e9, $12 * 1e9 }' "$anchor" > "$work/want"
awk '/when : "!A1&!A2&B1"/ { found = 1 } found && /^ *value :/ { value = $3 } found && /nominal_value :/ { nominal = $3; exit }
     END { gsub(";", "", value); gsub(";", "", nominal); printf "%.6g %.6g\n", value, nominal }' "$work/good.lib" > "$work/got"
echo "anchor: !A1&!A2&B1 at 150 C wants mean and nominal $(cat "$work/want") nW, the cell holds $(cat "$work/got") nW"
cmp -s "$work/want" "$work/got" || fail "the written value or nominal_value is not the anchor's"

# Cut, repeat, move or garble rows
edit missing_state '!($6 == "A1&A2&!B1" && $7 == 150) { print }'
refuse missing_state "state A1&A2&!B1 of sky130_fd_sc_hd__a21oi_2 at 150 C is missing"
edit repeated_state '{ print } $6 == "A1&A2&!B1" && $7 == 150 { print }'
refuse repeated_state "is listed twice"
edit no_temperature '$7 == 150 { $7 = 149.99 } { print }'
refuse no_temperature "at 150 C (it holds 125, 137.5, 149.99 C)"
edit other_cell '{ $3 = "sky130_fd_sc_hd__nokit_1"; print }'
refuse other_cell "has no row of sky130_fd_sc_hd__a21oi_2"
edit garbled '$6 == "A1&A2&!B1" && $7 == 150 { $16 = $16 "x" } { print }'
refuse garbled "mean_w"
edit off_centre '$6 == "A1&A2&!B1" && $7 == 150 { $8 = 2.75; $10 = 5.5 } { print }'
refuse off_centre "it must hold the centre alone"

# Move sample 0 just inside and just past 0.1% of the leakage run, both ways
for factor in 1.0009 0.9991; do
    edit "inside_$factor" "\$6 == \"A1&A2&!B1\" && \$7 == 150 { \$12 = sprintf(\"%.13g\", \$12 * $factor) } { print }"
    accept "inside_$factor"
done
for factor in 1.0011 0.9989; do
    edit "past_$factor" "\$6 == \"A1&A2&!B1\" && \$7 == 150 { \$12 = sprintf(\"%.13g\", \$12 * $factor) } { print }"
    refuse "past_$factor" "differ by more than 0.1%"
done

# Merge cell groups with statistics only when the anchor is named
echo "anchor: case merge without --anchor"
if "$omber" liberty merge --library hd --corner tt_150C_1v80 --out "$work/merged.lib" "$work/good.lib" 2> "$work/merge.err"; then
    fail "a merge without --anchor took cell groups with statistics"
else
    echo "anchor: refused as it must: $(head -1 "$work/merge.err")"
fi

# Play back against a copy of the check's run, with a sample cut or repeated and a figure moved about 5%
playback=$(dirname "$check_copy")/playback
compare() {
    "$omber" check playback compare --lib "$1" --run "$2" --netlist-origin "the check's extraction" > "$work/compare.out" 2>&1
}
echo "anchor: case playback as written"
compare "$check_copy" "$playback" || { cat "$work/compare.out"; fail "playback of the check copy fails"; }
grep 'mean of' "$work/compare.out" || fail "playback compares no mean"
mkdir -p "$work/play_cut" "$work/play_repeated"
cp "$playback/OMBER_PLAY.tsv" "$work/play_cut/"
cp "$playback"/OMBER_*.tsv "$work/play_repeated/"
tail -1 "$playback/OMBER_MC.tsv" >> "$work/play_repeated/OMBER_MC.tsv"
echo "anchor: case playback without its samples"
if compare "$check_copy" "$work/play_cut"; then fail "playback passed without OMBER_MC.tsv"; else echo "anchor: $(tail -1 "$work/compare.out")"; fi
echo "anchor: case playback with a repeated sample"
if compare "$check_copy" "$work/play_repeated"; then fail "playback passed a repeated sample"; else echo "anchor: $(tail -1 "$work/compare.out")"; fi
for change in "value 1.049 pass" "value 1.051 fail" "nominal_value 0.951 pass" "nominal_value 0.949 fail"; do
    read -r attribute factor want <<< "$change"
    echo "anchor: case playback with A1&A2&!B1 $attribute times $factor"
    awk -v name="$attribute" -v factor="$factor" '/when : "A1&A2&!B1"/ { found = 1 }
        found && $1 == name && $2 == ":" { sub(/;$/, "", $3); $0 = "      " name " : " sprintf("%.7g", $3 * factor) ";"; found = 0 }
        { print }' "$check_copy" > "$work/moved.lib"
    cmp -s "$check_copy" "$work/moved.lib" && fail "nothing moved for $change"
    if compare "$work/moved.lib" "$playback"; then got=pass; else got=fail; fi
    if [ "$attribute" = value ]; then shown='mean of'; else shown=nominal_value; fi
    grep -F 'a21oi_2 A1&A2&!B1' "$work/compare.out" | grep -F "$shown"
    [ "$got" = "$want" ] || fail "playback gave $got for $change"
done

# Read both written libraries with OpenSTA and Yosys, which must say nothing
for file in "$library" "$check_copy"; do
    grep -q 'define (nominal_value, leakage_power, float);' "$file" || fail "$file does not define nominal_value"
    printf 'read_liberty %s\nexit\n' "$file" > "$work/read.tcl"
    sta_said=$(sta -no_init -no_splash -exit "$work/read.tcl" 2>&1) || fail "OpenSTA cannot read $file"
    yosys_said=$(yosys -q -p "read_liberty -lib $file" 2>&1) || fail "Yosys cannot read $file"
    echo "anchor: OpenSTA read $file with ${#sta_said} characters of messages, Yosys with ${#yosys_said}"
    [ -z "$sta_said$yosys_said" ] || { echo "$sta_said$yosys_said"; fail "a reader spoke about $file"; }
done

if [ "$failures" -ne 0 ]; then
    echo "anchor: $failures case(s) failed"
    exit 1
fi
echo "anchor: all cases passed"
