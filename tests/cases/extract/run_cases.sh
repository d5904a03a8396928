#!/usr/bin/env bash
# Magic extraction and its import, on a real hd layout

set -u

cd "$(dirname "$0")/../../.."
omber=${OMBER:-build/bin/omber}
pdk=${PDK_ROOT:-/opt/pdk}
layouts=$pdk/sky130A/libs.ref/sky130_fd_sc_hd/mag
rc=$pdk/sky130A/libs.tech/magic/sky130A.magicrc
script=$PWD/extract/magic_extract.tcl
cell=sky130_fd_sc_hd__a21oi_2
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
failures=0

# Record one case
check() {
  local name=$1 ok=$2
  if [ "$ok" -eq 0 ]; then
    echo "PASS $name"
  else
    echo "FAIL $name"
    failures=$((failures + 1))
  fi
}

# Run the extraction script for one cell in a folder
extract() {
  local dir=$1 name=$2
  mkdir -p "$dir"
  (cd "$dir" && OMBER_CELL=$name OMBER_MAG_DIR=$layouts magic -dnull -noconsole -rcfile "$rc" "$script" \
    < /dev/null > magic.log 2>&1)
}

# Extract one cell, and leave nothing beside the kit's layout
kit_files_before=$(ls "$layouts" | sha256sum)
extract "$scratch/good" "$cell"
check "extraction of $cell exits 0" $?
test -s "$scratch/good/$cell.spice"
check "extraction of $cell writes $cell.spice in its own folder" $?
test "$(ls "$layouts" | sha256sum)" = "$kit_files_before"
check "extraction writes nothing into the kit's mag folder" $?

# Import it against the kit's netlist
"$omber" netlist --library hd --kind extracted --cells a21oi_2 --extraction "$scratch/good" --out-dir "$scratch/out" \
  --timing-out-dir "$scratch/out_timing"
  > "$scratch/import.out" 2>&1
check "import of the extraction exits 0" $?
grep -q "^X.* ad=" "$scratch/out/$cell.spice"
check "the imported netlist keeps junction areas" $?
test "$(grep -c '^X.* sa=[0-9.]* sb=[0-9.]*$' "$scratch/out/$cell.spice")" -eq 12
check "every device of the imported netlist has sa and sb" $?
grep -q "^X.* ad=" "$scratch/out_timing/$cell.spice" && ! grep -q " sa=" "$scratch/out_timing/$cell.spice"
check "the timing netlist keeps junction areas and has no sa or sb" $?

# A missing layout fails and writes nothing
extract "$scratch/missing" sky130_fd_sc_hd__nosuch_1
test $? -ne 0
check "extraction of a cell without a .mag fails" $?
grep -q "no layout" "$scratch/missing/magic.log" && test ! -e "$scratch/missing/sky130_fd_sc_hd__nosuch_1.spice"
check "extraction of a cell without a .mag names it and writes no netlist" $?

# A failing command in the script fails the extraction, and Magic never waits at its prompt
sed 's/^\( *\)extract all$/\1extract all\n\1nokit_no_such_command/' "$script" > "$scratch/broken.tcl"
grep -q nokit_no_such_command "$scratch/broken.tcl"
check "the broken copy of the script holds the unknown command" $?
mkdir -p "$scratch/broken"
(cd "$scratch/broken" && OMBER_CELL=$cell OMBER_MAG_DIR=$layouts timeout 60 magic -dnull -noconsole -rcfile "$rc" \
  "$scratch/broken.tcl" < /dev/null > magic.log 2>&1)
status=$?
test "$status" -eq 1 && grep -q "magic_extract: .*nokit_no_such_command" "$scratch/broken/magic.log"
check "a failing command in the extraction script exits 1 and names the command (exit $status)" $?

# A device dropped, a port renamed or a device rewired in the extraction fails the import
mkdir -p "$scratch/dropped" "$scratch/renamed" "$scratch/rewired"
awk '/^X3 / { next } { print }' "$scratch/good/$cell.spice" > "$scratch/dropped/$cell.spice"
sed 's/ Y$/ Y_OUT/; s/^\(X[0-9]* \)Y /\1Y_OUT /' "$scratch/good/$cell.spice" > "$scratch/renamed/$cell.spice"
awk '$1 == "X4" { $3 = "A1"; $4 = "VPWR" } { print }' "$scratch/good/$cell.spice" > "$scratch/rewired/$cell.spice"
for variant in dropped renamed rewired; do
  "$omber" netlist --library hd --kind extracted --cells a21oi_2 --extraction "$scratch/$variant" \
    --out-dir "$scratch/out_$variant" --timing-out-dir "$scratch/timing_$variant" > "$scratch/$variant.out" 2>&1
  test $? -eq 1 && test ! -e "$scratch/out_$variant/$cell.spice"
  check "import of an extraction with a device $variant fails and writes nothing" $?
done

# No extraction, or a made-up kit, fails
"$omber" netlist --library hd --kind extracted --cells a21oi_2 --extraction "$scratch/none" --out-dir "$scratch/x" \
  --timing-out-dir "$scratch/x" > /dev/null 2>&1
test $? -eq 1
check "import without an extraction fails" $?
"$omber" netlist --library nokit --kind extracted --cells a21oi_2 --extraction "$scratch/good" --out-dir "$scratch/x" \
  --timing-out-dir "$scratch/x" > /dev/null 2>&1
test $? -ne 0
check "import for the made-up library nokit fails" $?

echo "extract cases: $failures failed"
[ "$failures" -eq 0 ]
