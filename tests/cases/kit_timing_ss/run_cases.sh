#!/usr/bin/env bash
# Cases of the kit timing probe's scripts

set -u

cd "$(dirname "$0")/../../.."
probes=probes/kit_timing_ss
cases=tests/cases/kit_timing_ss
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
failures=0

source tests/cases/expect.sh

# Templates
expect_output "fill every placeholder" $'* case deck\nV1 a 0 1.6\nV2 b 0 1.6' \
  awk -f $probes/fill.awk $cases/fill_values.tsv $cases/fill_template.sp
expect_failure "fill placeholder without a value" awk -f $probes/fill.awk $cases/fill_values.tsv $cases/fill_unknown.sp
expect_failure "fill unclosed placeholder" awk -f $probes/fill.awk $cases/fill_values.tsv $cases/fill_unclosed.sp
expect_failure "fill value given twice" awk -f $probes/fill.awk $cases/fill_twice.tsv $cases/fill_template.sp
expect_failure "fill value the template never asks for" awk -f $probes/fill.awk $cases/fill_extra.tsv $cases/fill_template.sp
expect_failure "fill empty value" awk -f $probes/fill.awk $cases/fill_empty.tsv $cases/fill_template.sp
expect_failure "fill template missing" awk -f $probes/fill.awk $cases/fill_values.tsv $cases/nokit.sp
expect_failure "fill the probe's device deck without its values" \
  awk -f $probes/fill.awk $cases/fill_values.tsv $probes/device.sp

# Liberty headers, with units other than the kit's
expect_output "header facts in seconds and farads" \
  "$(printf '%s\n' input_threshold_pct_rise:55 input_threshold_pct_fall:45 output_threshold_pct_rise:60 \
    output_threshold_pct_fall:40 slew_lower_threshold_pct_rise:20 slew_upper_threshold_pct_rise:80 \
    slew_lower_threshold_pct_fall:10 slew_upper_threshold_pct_fall:90 slew_derate_from_library:0.5 \
    nom_voltage:1.44 nom_temperature:-40 time_unit_seconds:1e-12 capacitance_unit_farads:2e-15)" \
  bash -c "awk -f $probes/header.awk $cases/header_good.lib | tr '\t' ':'"
expect_failure "header without slew derate" awk -f $probes/header.awk $cases/header_no_derate.lib
expect_failure "header derate only inside a cell" awk -f $probes/header.awk $cases/header_derate_in_cell.lib
expect_failure "header threshold twice" awk -f $probes/header.awk $cases/header_twice.lib
expect_failure "header garbled threshold" awk -f $probes/header.awk $cases/header_garbled.lib
expect_failure "header unknown time unit" awk -f $probes/header.awk $cases/header_unknown_unit.lib
expect_failure "header file nokit" awk -f $probes/header.awk $cases/nokit.lib

# Kit table entries on a table whose entries all differ
table() {
  awk -v cell="$1" -v pin=Y -v related="$2" -v table="$3" -v slew="$4" -v load="$5" -f $probes/table.awk "$6"
}
good=$cases/table_good.lib
expect_output "table first row and column" "0.0111" table case__a21oi_2 A1 cell_fall 0.01 0.0005 $good
expect_output "table last row and column" "0.0132" table case__a21oi_2 A1 cell_fall 0.04 0.001 $good
expect_output "table inner row of cell_rise" "0.0221" table case__a21oi_2 A1 cell_rise 0.02 0.0005 $good
expect_output "table group of another related pin" "0.0331" table case__a21oi_2 A2 cell_fall 0.04 0.0005 $good
expect_output "table with swapped template variables" "0.0423" table case__swapped A1 cell_fall 0.04 0.001 $good
expect_output "table slew within 1e-6 of a grid point" "0.0121" \
  table case__a21oi_2 A1 cell_fall 0.020000019 0.0005 $good
expect_failure "table slew just past 1e-6 of a grid point" table case__a21oi_2 A1 cell_fall 0.020000021 0.0005 $good
expect_failure "table slew off the grid" table case__a21oi_2 A1 cell_fall 0.03 0.0005 $good
expect_failure "table load off the grid" table case__a21oi_2 A1 cell_fall 0.01 0.0007 $good
expect_failure "table cell nokit" table nokit A1 cell_fall 0.01 0.0005 $good
expect_failure "table related pin without a group" table case__a21oi_2 B1 cell_fall 0.01 0.0005 $good
expect_failure "table group without the table" table case__a21oi_2 A2 cell_rise 0.01 0.0005 $good
expect_failure "table two groups of the related pin" table case__a21oi_2 A1 cell_fall 0.01 0.0005 $cases/table_twice.lib
expect_failure "table garbled value" table case__a21oi_2 A1 cell_fall 0.01 0.0005 $cases/table_garbled.lib
expect_failure "table short row" table case__a21oi_2 A1 cell_fall 0.01 0.0005 $cases/table_short_row.lib
expect_failure "table unknown template variable" \
  table case__a21oi_2 A1 cell_fall 0.01 0.0005 $cases/table_unknown_variable.lib
expect_failure "table braces unbalanced" table case__a21oi_2 A1 cell_fall 0.01 0.0005 $cases/table_unbalanced.lib
expect_failure "table group without related pin" table case__a21oi_2 A1 cell_fall 0.01 0.0005 $cases/table_no_related.lib
expect_failure "table file nokit" table case__a21oi_2 A1 cell_fall 0.01 0.0005 $cases/nokit.lib

# Run logs
log() { printf '%s\n' "$@" > "$scratch/run.log"; }
drain() { awk -v kind=drain -f $probes/results.awk "$scratch/run.log"; }
delay() { awk -v kind=delay -v supply=1.6 -f $probes/results.awk "$scratch/run.log"; }
log "Circuit: * case" "PROBE_DRAIN -1.729e-04"
expect_output "drain current" "1.729000e-04" drain
log "Circuit: * case"
expect_failure "drain line missing" drain
log "PROBE_DRAIN -1.7x9e-04"
expect_failure "drain garbled" drain
log "PROBE_DRAIN -1.729e-04" "PROBE_DRAIN -1.729e-04"
expect_failure "drain twice" drain
log "PROBE_DRAIN 1.0e-09"
expect_failure "drain draws no current" drain
log "PROBE_DELAY fall 3.37E-11 0.0159" "PROBE_DELAY rise 6.79E-11 1.5841"
expect_output "delays with outputs just within 1% of their rails" $'fall\t3.370000e-11\nrise\t6.790000e-11' delay
log "PROBE_DELAY fall 3.37E-11 0.0161" "PROBE_DELAY rise 6.79E-11 1.6"
expect_failure "fall output just past 1% of its rail" delay
log "PROBE_DELAY fall 3.37E-11 0" "PROBE_DELAY rise 6.79E-11 1.5839"
expect_failure "rise output just past 1% of its rail" delay
log "PROBE_DELAY fall 3.37E-11 0"
expect_failure "rise edge missing" delay
log "PROBE_DELAY fall 3.37E-11 0" "PROBE_DELAY rise failed 1.6"
expect_failure "delay garbled" delay
log "PROBE_DELAY fall 3.37E-11 0" "PROBE_DELAY rise 6.79E-11 1.6" "PROBE_DELAY fall 3.37E-11 0"
expect_failure "delay twice" delay
log "PROBE_DELAY fall -3.37E-11 0" "PROBE_DELAY rise 6.79E-11 1.6"
expect_failure "delay negative" delay
log "PROBE_DELAY fall 3.37E-11 0" "PROBE_DELAY rise 6.79E-11 1.6"
expect_failure "delay without a supply" awk -v kind=delay -f $probes/results.awk "$scratch/run.log"

# Model files of a made-up library
models() { awk -v library=$cases/models/top.lib.spice -v section="$1" -v devices="$2" -f $probes/models.awk; }
expect_output "models of a section, without lvt or special devices" \
  "$(printf '%s\t%s\t%s\t%s\n' nfet_01v8 model $cases/models/devices/nfet_ss.spice $cases/models/cards/ss.spice \
    nfet_01v8 parameters $cases/models/cards/ss.spice $cases/models/top.lib.spice)" models ss nfet_01v8
expect_output "models through a library call" \
  "$(printf '%s\t%s\t%s\t%s\n' nfet_01v8 model $cases/models/devices/nfet_tt.spice $cases/models/other.lib.spice)" \
  models tt nfet_01v8
expect_failure "models device defined twice" models twice nfet_01v8
expect_failure "models include missing" models missing nfet_01v8
expect_failure "models section nokit" models nokit nfet_01v8
expect_failure "models device not defined" models ss "nfet_01v8 pfet_01v8_hvt"
expect_failure "models library nokit" awk -v library=$cases/models/nokit.lib.spice -v section=ss -v devices=nfet_01v8 \
  -f $probes/models.awk

# Report: the nearest family in either order, and every fact it needs
report() { awk -f $probes/report.awk "$1"; }
facts=$cases/facts_good.tsv
expect_output "report nearest family on each edge" \
  "$(printf '%s\n' "On the fall edge the kit's ratio is 1.50, the combined ratio 1.60 lies 0.10 from it and the legacy ratio 2.00 lies 0.50 from it, so the combined family lies nearest." \
    "On the rise edge the kit's ratio is 2.00, the combined ratio 1.50 lies 0.50 from it and the legacy ratio 1.90 lies 0.10 from it, so the legacy family lies nearest.")" \
  bash -c "awk -f $probes/report.awk $facts | grep '^On the'"
expect_output "report combined current above the legacy" \
  "At ss the combined library's drain current is 20.0% above the legacy corner's." \
  bash -c "awk -f $probes/report.awk $facts | grep '^At ss'"
sed 's/^drain\tcombined\tss\t.*/drain\tcombined\tss\t0.8e-04/' $facts > "$scratch/below.tsv"
expect_output "report combined current below the legacy" \
  "At ss the combined library's drain current is 20.0% below the legacy corner's." \
  bash -c "awk -f $probes/report.awk $scratch/below.tsv | grep '^At ss'"
grep -v $'^delay\tlegacy\tss_100C_1v60\trise' $facts > "$scratch/missing_delay.tsv"
expect_failure "report delay missing" report "$scratch/missing_delay.tsv"
sed 's/^drain\tlegacy\ttt\t.*/drain\tlegacy\ttt\t1.6x-04/' $facts > "$scratch/garbled.tsv"
expect_failure "report drain garbled" report "$scratch/garbled.tsv"
{ cat $facts; grep $'^delay\tkit\ttt_100C_1v80\tfall' $facts; } > "$scratch/twice.tsv"
expect_failure "report delay twice" report "$scratch/twice.tsv"
sed 's/ss_100C_1v60/ff_100C_1v95/' $facts > "$scratch/no_ss.tsv"
expect_failure "report without an ss corner" report "$scratch/no_ss.tsv"
grep -v $'^file\tlegacy\ttt' $facts > "$scratch/no_model.tsv"
expect_failure "report model file missing" report "$scratch/no_model.tsv"
grep -v $'^header\tss_100C_1v60\tslew_derate_from_library' $facts > "$scratch/no_derate.tsv"
expect_failure "report header fact missing" report "$scratch/no_derate.tsv"
{ cat $facts; printf 'seconds\t12\n'; } > "$scratch/unknown.tsv"
expect_failure "report unknown kind" report "$scratch/unknown.tsv"

# One run, with a stand-in for ngspice
mkdir -p "$scratch/bin" "$scratch/run"
ln -s "$PWD/$cases/ngspice_stub" "$scratch/bin/ngspice"
echo "* case" > "$scratch/run/deck.sp"
echo key1 > "$scratch/run/key.new"
stub=(env PATH="$scratch/bin:$PATH" STUB_CALLS="$scratch/calls")
run_one="bash $probes/run-one $scratch/run > /dev/null"
expect_failure "run that ngspice fails" "${stub[@]}" STUB_STATUS=1 STUB_LOG="PROBE_DRAIN -1e-4" bash -c "$run_one"
expect_failure "run with an error line" "${stub[@]}" STUB_LOG=$'Error: measure delay out of interval\nPROBE_DRAIN -1e-4' \
  bash -c "$run_one"
expect_failure "run without a log" "${stub[@]}" bash -c "$run_one"
expect_output "run with a clean log keeps its key" "key1" "${stub[@]}" STUB_LOG="PROBE_DRAIN -1e-4" \
  bash -c "$run_one && cat $scratch/run/key"
rm -f "$scratch/calls"
expect_output "run with an unchanged key is kept" "kept" "${stub[@]}" STUB_STATUS=1 \
  bash -c "$run_one && { [ -f $scratch/calls ] && echo called || echo kept; }"

# The driver on a kit that is not there
expect_failure "driver on kit nokit" env PDK_ROOT="$scratch/nokit" bash $probes/run

echo "kit_timing_ss cases: $failures failed"
[ "$failures" -eq 0 ]
