#!/usr/bin/env bash
# Pull-down current of the imported hdll a21oi_2

set -u

cd "$(dirname "$0")/../../.."
: "${PDK_ROOT:?PDK_ROOT is not set, so the hdll pull-down cannot run}"
omber=${OMBER:-build/bin/omber}
cell=sky130_fd_sc_hdll__a21oi_2
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
failures=0

# Import the cell from the kit's CDL
echo "hdll pull-down: importing $cell"
if ! "$omber" netlist --library hdll --kind plain --cells a21oi_2 --out-dir "$scratch" 2> "$scratch/import.err"; then
  cat "$scratch/import.err"
  echo "FAIL hdll pull-down: the import failed"
  exit 1
fi

# Make a copy that gives the device count as mult alone, which the comparison must tell apart
sed -e "s/$cell/${cell}_mult/g" -e 's/ m=[0-9]* / /' "$scratch/$cell.spice" > "$scratch/mult_only.spice"
if ! grep -q 'XMMNB0 .* mult=2$' "$scratch/mult_only.spice" || grep -q ' m=' "$scratch/mult_only.spice"; then
  echo "FAIL hdll pull-down: MMNB0 is not imported with mult=2"
  exit 1
fi

# B1 high, A1 and A2 low, Y held at VDD: only the two B1 nfets conduct
cat > "$scratch/deck.sp" <<EOF
* hdll a21oi_2 pull-down against single nfets, combined library tt, 25 C
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "$scratch/$cell.spice"
.include "$scratch/mult_only.spice"
VPWR VPWR 0 1.8
VPB VPB 0 1.8
VGND VGND 0 0
VNB VNB 0 0
VA1 A1 0 0
VA2 A2 0 0
VB1 B1 0 1.8
VY Y 0 1.8
VY2 Y2 0 1.8
X1 A1 A2 B1 VGND VNB VPB VPWR Y $cell
X2 A1 A2 B1 VGND VNB VPB VPWR Y2 ${cell}_mult
XREF DREF B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
VDREF DREF 0 1.8
.control
set num_threads=1
option temp=25
op
echo "PULLDOWN" \$&i(vy) \$&i(vy2) \$&i(vdref)
.endc
.end
EOF
echo "hdll pull-down: ngspice on the combined library, tt, 25 C"
(cd "$scratch" && OMP_NUM_THREADS=1 ngspice -n -b deck.sp > ngspice.out 2>&1)
status=$?
line=$(grep '^PULLDOWN ' "$scratch/ngspice.out")
if [ "$status" -ne 0 ] || [ "$(printf '%s\n' "$line" | grep -c .)" -ne 1 ] || \
   [ "$(printf '%s\n' "$line" | awk '{print NF}')" -ne 4 ]; then
  tail -n 20 "$scratch/ngspice.out"
  echo "FAIL hdll pull-down: ngspice exit $status, no single result line"
  exit 1
fi

# Compare a current drawn from Y with twice the single device, within the given bound
compare() {
  local name=$1 cell_current=$2 device_current=$3 expect=$4
  local verdict
  verdict=$(awk -v c="$cell_current" -v d="$device_current" 'BEGIN {
      if (d >= 0 || c >= 0) { print "bad"; exit }
      e = c / (2 * d) - 1; printf "%s %.3f", (e <= 0.01 && e >= -0.01) ? "within" : "outside", 100 * e }')
  if [ "$verdict" = bad ]; then
    echo "FAIL $name: '$cell_current' and '$device_current' are not currents drawn from both sources"
    failures=$((failures + 1))
    return
  fi
  local figures
  figures=$(awk -v c="$cell_current" -v d="$device_current" \
    'BEGIN { printf "I(Y) %.3f uA, two devices %.3f uA", -1e6 * c, -2e6 * d }')", error ${verdict#* }%"
  if [ "${verdict%% *}" = "$expect" ]; then
    echo "PASS $name: $figures"
  else
    echo "FAIL $name: $figures, expected $expect 1%"
    failures=$((failures + 1))
  fi
}

read -r _ cell_current mult_current device_current <<< "$line"
compare "imported a21oi_2" "$cell_current" "$device_current" within
compare "the same cell with mult=2 alone" "$mult_current" "$device_current" outside

echo "hdll pull-down cases: $failures failed"
[ "$failures" -eq 0 ]
