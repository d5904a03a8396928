#!/usr/bin/env bash
# OpenSTA leakage script cases

set -u

here=$(cd "$(dirname "$0")" && pwd)
script="$here/../../../sta/leakage_power.tcl"
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
failures=0

# Run the script with the given Liberty, netlist, top and duties
run_script() {
  OMBER_LIB="$1" OMBER_VERILOG="$2" OMBER_TOP="$3" OMBER_DUTIES="$4" \
    sta -no_init -no_splash -exit "$script" >"$scratch/out" 2>"$scratch/err"
}

# Compare one reported leakage with its state-weighted sum
expect_leakage() {
  local name=$1 lib=$2 duties=$3 expected=$4
  if ! run_script "$here/$lib" "$here/test_top.v" test_top "$duties"; then
    echo "FAIL $name: script exited non-zero"
    cat "$scratch/out" "$scratch/err"
    failures=$((failures + 1))
    return
  fi
  local lines measured
  lines=$(grep -c '^OMBER_STA_LEAKAGE ' "$scratch/out")
  measured=$(awk '/^OMBER_STA_LEAKAGE /{print $2}' "$scratch/out")
  if [ "$lines" -ne 1 ]; then
    echo "FAIL $name: $lines OMBER_STA_LEAKAGE lines"
    failures=$((failures + 1))
  elif awk -v m="$measured" -v e="$expected" \
         'BEGIN { d = m - e; if (d < 0) d = -d; exit !(d <= 1e-6 * e) }'; then
    echo "PASS $name: $measured W (expected $expected W)"
  else
    echo "FAIL $name: $measured W (expected $expected W)"
    failures=$((failures + 1))
  fi
}

# Check that a bad setup makes the script exit non-zero
expect_failure() {
  local name=$1
  shift
  if "$@" >"$scratch/out" 2>"$scratch/err"; then
    echo "FAIL $name: script exited zero"
    failures=$((failures + 1))
  else
    echo "PASS $name: $(tail -n 1 "$scratch/out")"
  fi
}

echo "Checking leakage against state-weighted sums"
expect_leakage "unequal duties" test_cell.lib "A 0.2 B 0.7" 2.72e-9
expect_leakage "other duties" test_cell.lib "A 0.9 B 0.4" 5.18e-9
expect_leakage "constant inputs" test_cell.lib "A 1 B 0" 4.0e-9
expect_leakage "unlisted input" test_cell.lib "A 0.2" 2.4e-9
expect_leakage "VPB groups ignored" test_cell_vpb.lib "A 0.2 B 0.7" 2.72e-9
expect_leakage "uncovered state" test_cell_partial.lib "A 0.2 B 0.7" 2.125e-9

# Build broken inputs
sed 's/related_pg_pin : "VPWR"/related_pg_pin : "VXX"/' \
  "$here/test_cell.lib" >"$scratch/unknown_pg.lib"
sed 's/test_cell u0/other_cell u0/' "$here/test_top.v" >"$scratch/unknown_cell.v"

echo "Checking that bad inputs are refused"
expect_failure "missing OMBER_LIB" env -u OMBER_LIB \
  OMBER_VERILOG="$here/test_top.v" OMBER_TOP=test_top OMBER_DUTIES="A 0.5" \
  sta -no_init -no_splash -exit "$script"
expect_failure "missing Verilog file" \
  run_script "$here/test_cell.lib" "$scratch/none.v" test_top "A 0.5"
expect_failure "unknown pg pin" \
  run_script "$scratch/unknown_pg.lib" "$here/test_top.v" test_top "A 0.5"
expect_failure "unknown cell" \
  run_script "$here/test_cell.lib" "$scratch/unknown_cell.v" test_top "A 0.5"
expect_failure "unknown top" \
  run_script "$here/test_cell.lib" "$here/test_top.v" other_top "A 0.5"
expect_failure "unknown port" \
  run_script "$here/test_cell.lib" "$here/test_top.v" test_top "C 0.5"
expect_failure "output port" \
  run_script "$here/test_cell.lib" "$here/test_top.v" test_top "Y 0.5"
expect_failure "duty out of range" \
  run_script "$here/test_cell.lib" "$here/test_top.v" test_top "A 1.5"
expect_failure "odd duty list" \
  run_script "$here/test_cell.lib" "$here/test_top.v" test_top "A 0.5 B"

if [ "$failures" -ne 0 ]; then
  echo "$failures case(s) failed"
  exit 1
fi
echo "All cases passed"
