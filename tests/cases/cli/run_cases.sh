#!/usr/bin/env bash
# Command-line cases of the built omber and of make

set -u

cd "$(dirname "$0")/../../.."
omber=${OMBER:-build/bin/omber}
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
failures=0

# Compare one exit status with the expected one
expect_status() {
  local name=$1 expected=$2 actual=$3
  if [ "$actual" -eq "$expected" ]; then
    echo "PASS $name: exit $actual"
  else
    echo "FAIL $name: exit $actual, expected $expected"
    failures=$((failures + 1))
  fi
}

# Usage errors and help
"$omber" > /dev/null 2>&1
expect_status "omber with no command" 2 $?
"$omber" nokit > /dev/null 2>&1
expect_status "omber with an unknown command" 2 $?
"$omber" parse --help > /dev/null 2>&1
expect_status "omber parse --help" 0 $?

# Snapshot the cache, then ask make for a corner with a made-up supply
list_cache() { find build/cache -maxdepth 2 2>/dev/null | sort | sha256sum; }
before=$(list_cache)
make --no-print-directory CORNER=tt_150C_9v99 liberty > "$scratch/make.out" 2>&1
expect_status "make CORNER=tt_150C_9v99" 2 $?
if grep -q "known corners: .*tt_150C_1v80" "$scratch/make.out"; then
  echo "PASS make CORNER=tt_150C_9v99 names the known corners"
else
  echo "FAIL make CORNER=tt_150C_9v99 does not name the known corners"
  cat "$scratch/make.out"
  failures=$((failures + 1))
fi
if [ "$(list_cache)" = "$before" ] && ! ls -d build/runs/*/*/*/tt_9v99 > /dev/null 2>&1; then
  echo "PASS make CORNER=tt_150C_9v99 leaves the cache and the run folders alone"
else
  echo "FAIL make CORNER=tt_150C_9v99 changed the cache or made a run folder"
  failures=$((failures + 1))
fi
rm -f build/settings/*_tt_150C_9v99

# A shipped corner takes no product library, and neither make nor omber liberty merge writes one there
before=$(list_cache)
make --no-print-directory CORNER=tt_025C_1v80 liberty > "$scratch/shipped.out" 2>&1
expect_status "make CORNER=tt_025C_1v80 liberty" 2 $?
if grep -q "tt_025C_1v80 is a shipped corner of hd" "$scratch/shipped.out" && [ "$(list_cache)" = "$before" ] &&
    [ ! -e build/lib/hd/omber_sky130_fd_sc_hd__tt_025C_1v80.lib ]; then
  echo "PASS make CORNER=tt_025C_1v80 liberty is refused before any run"
else
  echo "FAIL make CORNER=tt_025C_1v80 liberty was not refused as it must be"
  cat "$scratch/shipped.out"
  failures=$((failures + 1))
fi
make --no-print-directory CORNER=tt_100C_1v80 checks > /dev/null 2>&1
expect_status "make CORNER=tt_100C_1v80 checks" 2 $?
make --no-print-directory -n validation VALIDATION_CORNERS=tt_150C_1v80 > /dev/null 2>&1
expect_status "make validation at the target corner tt_150C_1v80" 2 $?
echo "cell (x) { }" > "$scratch/cell.lib"
"$omber" liberty merge --library hd --corner tt_025C_1v80 --out "$scratch/merged.lib" "$scratch/cell.lib" \
    > /dev/null 2> "$scratch/merge.err"
expect_status "omber liberty merge at a shipped corner without --validation" 2 $?
grep -q "only a validation library is written" "$scratch/merge.err" ||
    { echo "FAIL the shipped corner's refusal names another reason: $(head -1 "$scratch/merge.err")"; failures=$((failures + 1)); }
"$omber" liberty merge --library hd --corner tt_150C_1v80 --validation --out "$scratch/merged.lib" "$scratch/cell.lib" \
    > /dev/null 2> "$scratch/merge.err"
expect_status "omber liberty merge --validation at a target corner" 2 $?
grep -q "takes no validation library" "$scratch/merge.err" ||
    { echo "FAIL the target corner's refusal names another reason: $(head -1 "$scratch/merge.err")"; failures=$((failures + 1)); }
[ ! -e "$scratch/merged.lib" ] || { echo "FAIL a refused merge wrote a library"; failures=$((failures + 1)); }

# A cell listed as left out of the validation library is not written, and the others are
printf 'hd-kit:liberty:sky130_fd_sc_hd__xnor2_1/tt_025C_1v80/present   median 12%% against the kit\n' \
    > "$scratch/pending"
make --no-print-directory -n validation CELLS="a21oi_2 xnor2_1" VALIDATION_PENDING="$scratch/pending" \
    > "$scratch/validation.out" 2>&1
merge=$(grep "liberty merge" "$scratch/validation.out")
if [[ $merge == *"tt_025C_1v80/sky130_fd_sc_hd__a21oi_2.lib"* && $merge != *xnor2_1* ]]; then
  echo "PASS make validation leaves the listed xnor2_1 out and writes a21oi_2"
else
  echo "FAIL make validation did not leave out the listed cell alone: $merge"
  failures=$((failures + 1))
fi

# Leaving out every cell of a validation corner stops make before any rule runs
printf 'hd-kit:liberty:sky130_fd_sc_hd__a21oi_2/tt_025C_1v80/present   median 12%% against the kit\n' \
    > "$scratch/pending_all"
before=$(list_cache)
make --no-print-directory validation VALIDATION_PENDING="$scratch/pending_all" > "$scratch/all.out" 2>&1
expect_status "make validation with every cell left out" 2 $?
if grep -q "every cell of the validation library at tt_025C_1v80 is left out" "$scratch/all.out" &&
    [ "$(list_cache)" = "$before" ]; then
  echo "PASS make validation with every cell left out stops before any run"
else
  echo "FAIL make validation with every cell left out: $(tail -1 "$scratch/all.out")"
  failures=$((failures + 1))
fi

echo "cli cases: $failures failed"
[ "$failures" -eq 0 ]
