#!/usr/bin/env bash
# Cases of the Yosys mapping script on a made-up two-cell Liberty
set -uo pipefail

here=$(dirname "$0")
omber=${OMBER:-build/bin/omber}
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
failures=0

fail() {
    echo "mapping: FAIL $1"
    failures=$((failures + 1))
}

# Write the techmap of a Liberty, run the script on a design and judge its log
map_design() {
    local name=$1 lib=$2 design=$3 top=$4 mapper=${5:-luts}
    local dir="$scratch/$name"
    mkdir -p "$dir"
    "$omber" check mapping techmap --lib "$lib" --out "$dir/techmap.v" --settings "$dir/settings.tcl" \
        > "$dir/techmap.out" 2>&1 || return 1
    [ -z "${EDIT_TECHMAP:-}" ] || sed -i "$EDIT_TECHMAP" "$dir/techmap.v"
    local status=0
    OMBER_LIB=$lib OMBER_TECHMAP="$dir/techmap.v" OMBER_SETTINGS="$dir/settings.tcl" OMBER_NETLIST="$dir/mapped.v" \
        OMBER_MAPPER=$mapper OMBER_DESIGN=$design OMBER_TOP=$top yosys -c synth/mapping.tcl > "$dir/yosys.log" 2>&1 ||
        status=$?
    "$omber" check mapping compare --lib "$lib" --log "$dir/yosys.log" --status "$status" > "$dir/report.md" 2>&1
}

expect_pass() {
    local name=$1 line=$2
    shift 2
    if ! map_design "$name" "$@"; then
        fail "$name did not map: $(grep '^- ' "$scratch/$name/report.md" | head -1)"
    elif ! grep -qxF "$line" "$scratch/$name/report.md"; then
        fail "$name has no row '$line'"
    else
        echo "mapping: $name maps: $line"
    fi
}

expect_failure() {
    local name=$1 reason=$2
    shift 2
    if map_design "$name" "$@"; then
        fail "$name passed"
    elif ! grep -qF -- "$reason" "$scratch/$name/report.md"; then
        fail "$name failed for another reason: $(grep '^- ' "$scratch/$name/report.md" | head -1)"
    else
        echo "mapping: $name fails as it must: $(grep -F -- "$reason" "$scratch/$name/report.md" | head -1)"
    fi
}

# Build the broken libraries: one without its flop, one whose AOI is an OAI
lib="$here/two_cells.lib"
awk '/cell \("test_dfrtp"\)/ { skip = 1 } skip && /^  }$/ { skip = 0; next } !skip' "$lib" > "$scratch/no_flop.lib"
sed 's/function : "!((B&C)|A)"/function : "!((B|C)\&A)"/' "$lib" > "$scratch/oai.lib"
grep -q test_dfrtp "$scratch/no_flop.lib" && fail "the flop is still in no_flop.lib"
grep -q '!((B|C)&A)' "$scratch/oai.lib" || fail "oai.lib has no OAI"

echo "mapping: the AOI tree and a flop onto the two cells"
expect_pass aoi_tree "| test_aoi | 6 | 30 |" "$lib" synth/aoi_tree.v aoi_tree
expect_pass flop_tree "| test_dfrtp | 1 | 20 |" "$lib" "$here/flop_tree.v" flop_tree

echo "mapping: libraries and mappings that cannot express the design"
expect_failure no_flop '$_DFF_PN0_, which is not a cell' "$scratch/no_flop.lib" "$here/flop_tree.v" flop_tree
expect_failure oai '$lut, which is not a cell' "$scratch/oai.lib" synth/aoi_tree.v aoi_tree
expect_failure abc_gates "Yosys exited with status 1" "$lib" synth/aoi_tree.v aoi_tree gates
# Rotate the LUT inputs of every cell, which moves its OR input
EDIT_TECHMAP='s/A\[0\]/A[x]/g; s/A\[2\]/A[0]/g; s/A\[1\]/A[2]/g; s/A\[x\]/A[1]/g' \
    expect_failure rotated_pins "no proof that the mapped netlist equals the design" "$lib" synth/aoi_tree.v aoi_tree

[ "$failures" -eq 0 ] && echo "mapping: all cases passed"
exit $(( failures > 0 ))
