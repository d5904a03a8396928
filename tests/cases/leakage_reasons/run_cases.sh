#!/usr/bin/env bash
# Cases of the leakage probe driver's awk scripts

set -u

cd "$(dirname "$0")/../../.."
probes=probes/leakage_reasons
cases=tests/cases/leakage_reasons
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
failures=0

source tests/cases/expect.sh

# Kit tables
expect_output "kit states in W, value before or after when" $'A\t2.000000e-12\n!A\t1.000000e-12' \
  awk -v cell=case__inv_1 -f $probes/kit.awk $cases/kit_good.lib
expect_output "kit states of the next cell" $'A\t5.000000e-09' \
  awk -v cell=case__buf_1 -f $probes/kit.awk $cases/kit_good.lib
expect_failure "kit cell nokit" awk -v cell=nokit -f $probes/kit.awk $cases/kit_good.lib
expect_failure "kit garbled value" awk -v cell=case__inv_1 -f $probes/kit.awk $cases/kit_garbled_value.lib
expect_failure "kit unknown unit" awk -v cell=case__inv_1 -f $probes/kit.awk $cases/kit_unknown_unit.lib
expect_failure "kit state twice" awk -v cell=case__inv_1 -f $probes/kit.awk $cases/kit_twice.lib
expect_failure "kit file missing" awk -v cell=case__inv_1 -f $probes/kit.awk $cases/nokit.lib

# Balance of the source currents, on either side of 1% and of 2 fA
values=i_vpwr,i_vpb,i_vgnd,i_vnb,v_Y,i_A
expect_output "balance limits" "$(printf '%s\n' within:1 past:0 floor_within:1 floor_past:0 input_drawn:1)" \
  bash -c "awk -v values=$values -v inputs=A -f $probes/results.awk $cases/balance_run.txt | awk '{ print \$3 \":\" \$6 }'"
expect_output "largest input current" "1.000e-14" \
  bash -c "awk -v values=$values -v inputs=A -f $probes/results.awk $cases/balance_run.txt | awk '\$3 == \"input_drawn\" { print \$5 }'"
expect_output "held node's source counts when Q is high" $'8.200000e-12\n2.200000e-12' \
  bash -c "awk -v values=i_vpwr,i_vpb,i_vgnd,i_vnb,v_Q,i_CLK,i_hold_high,i_hold_low -v inputs=CLK \
    -f $probes/results.awk $cases/hold_run.txt | cut -f4"
expect_output "aborted op" $'1.8\t25\tstopped\t-\t-\taborted' \
  bash -c "awk -v values=$values -v inputs=A -f $probes/results.awk $cases/aborted_run.txt | tail -1"
expect_failure "result not a number" awk -v values=$values -v inputs=A -f $probes/results.awk $cases/balance_garbled_run.txt
expect_failure "result line short" awk -v values=$values -v inputs=A -f $probes/results.awk $cases/balance_short_run.txt
expect_failure "no result lines" awk -v values=$values -v inputs=A -f $probes/results.awk $cases/kit_good.lib
expect_failure "values without supplies" awk -v values=v_Y,i_A -v inputs=A -f $probes/results.awk $cases/balance_run.txt

# Comparison with the kit: the worst state in either order, medians, unsolved states
expect_output "worst state second" $'summary\t3\t0.000000\t0.500000\tS2\t-0.600000\t0\t0' \
  bash -c "awk -v supply=1.8 -v temperature=25 -f $probes/compare.awk $cases/compare_kit.tsv \
    $cases/compare_second_worse.tsv | tail -1"
expect_output "worst state first" $'summary\t3\t0.000000\t0.500000\tS1\t-0.600000\t0\t0' \
  bash -c "awk -v supply=1.8 -v temperature=25 -f $probes/compare.awk $cases/compare_kit.tsv \
    $cases/compare_first_worse.tsv | tail -1"
expect_output "unsolved state left out and counted" $'summary\t2\t-0.050000\t0.550000\tS2\t-0.600000\t1\t0' \
  bash -c "awk -v supply=1.8 -v temperature=25 -f $probes/compare.awk $cases/compare_kit.tsv \
    $cases/compare_unsolved.tsv | tail -1"
expect_output "aborted state left out and counted" $'summary\t2\t0.250000\t0.250000\tS1\t0.500000\t0\t1' \
  bash -c "awk -v supply=1.8 -v temperature=25 -f $probes/compare.awk $cases/compare_kit.tsv \
    $cases/compare_some_aborted.tsv | tail -1"
expect_output "every state aborted" $'summary\t0\t-\t-\t-\t-\t0\t3' \
  bash -c "awk -v supply=1.8 -v temperature=25 -f $probes/compare.awk $cases/compare_kit.tsv \
    $cases/compare_aborted.tsv | tail -1"
expect_failure "solved state without a value" \
  awk -v supply=1.8 -v temperature=25 -f $probes/compare.awk $cases/compare_kit.tsv $cases/compare_dash_solved.tsv
expect_failure "kit state without a result" \
  awk -v supply=1.8 -v temperature=25 -f $probes/compare.awk $cases/compare_kit.tsv $cases/compare_missing.tsv
expect_failure "result state not in the kit" \
  awk -v supply=1.8 -v temperature=25 -f $probes/compare.awk $cases/compare_kit.tsv $cases/compare_extra.tsv
expect_failure "garbled result" \
  awk -v supply=1.8 -v temperature=25 -f $probes/compare.awk $cases/compare_kit.tsv $cases/compare_garbled.tsv
expect_failure "corner with no results" \
  awk -v supply=1.6 -v temperature=25 -f $probes/compare.awk $cases/compare_kit.tsv $cases/compare_first_worse.tsv

# Least and greatest, in either order, and the median of states
expect_output "range rising" $'-1\t3' bash -c "printf '%s\n' -1 2 3 | awk -v column=1 -f $probes/range.awk"
expect_output "range falling" $'-1\t3' bash -c "printf '%s\n' 3 2 -1 | awk -v column=1 -f $probes/range.awk"
expect_failure "range of a word" bash -c "printf '%s\n' 3 x | awk -v column=1 -f $probes/range.awk"
expect_failure "range of nothing" bash -c "awk -v column=1 -f $probes/range.awk < /dev/null"
expect_output "median of solved states" $'0.200000\t3' awk -f $probes/median.awk $cases/median_states.tsv
expect_failure "median of a word" awk -f $probes/median.awk $cases/median_garbled.tsv
expect_failure "median of unsolved states only" awk -f $probes/median.awk $cases/median_unsolved.tsv

# Probe decks
deck_args=(-v netlist=/probe/cell.spice -v models=/probe/corner.spice)
expect_output "deck keeps one supply block" "1.6 -40 100" \
  bash -c "awk -v netlist=/probe/cell.spice -v models=/probe/corner.spice -v supplies=1.60 -v temperatures=-40,100 \
    -f $probes/deck.awk $cases/deck_omber.sp | awk '/^alterparam supply=/ { s = substr(\$2, 8) }
    /^foreach/ { print s, \$3, \$4 }'"
expect_output "deck swaps both includes" $'.include "/probe/corner.spice"\n.include "/probe/cell.spice"' \
  bash -c "awk -v netlist=/probe/cell.spice -v models=/probe/corner.spice -v supplies=1.4 -v temperatures=100 \
    -f $probes/deck.awk $cases/deck_omber.sp | grep '^.include'"
expect_output "deck echoes the nodes" 'echo "PROBE_NODES $supply $temperature A $&v(Y) $&v(x1.n1)"' \
  bash -c "awk -v netlist=/probe/cell.spice -v models=/probe/corner.spice -v supplies=1.4 -v temperatures=100 \
    -v nodes=Y,x1.n1 -f $probes/deck.awk $cases/deck_omber.sp | grep PROBE_NODES"
expect_failure "deck supply not in the deck" awk "${deck_args[@]}" -v supplies=1.5 -v temperatures=100 \
  -f $probes/deck.awk $cases/deck_omber.sp
expect_failure "deck temperature not in the block" awk "${deck_args[@]}" -v supplies=1.4 -v temperatures=25 \
  -f $probes/deck.awk $cases/deck_omber.sp
expect_failure "deck without a netlist include" awk "${deck_args[@]}" -v supplies=1.4 -v temperatures=100 \
  -f $probes/deck.awk $cases/deck_no_netlist.sp

# Model cards
expect_output "cards set on every card" "2" \
  bash -c "awk -v name=tnom -v value=25.0 -f $probes/cards.awk $cases/cards.pm3.spice | grep -c '^+ tnom = 25.0$'"
expect_output "cards taken from the other file" $'+ lint = 3e-8\n+ lint = 4e-8' \
  bash -c "awk -v name=lint -v from=1 -f $probes/cards.awk $cases/cards_other.pm3.spice $cases/cards.pm3.spice |
    grep '^+ lint'"
expect_failure "card without the parameter" awk -v name=tnom -v value=25.0 -f $probes/cards.awk $cases/cards_missing.pm3.spice
expect_failure "card with the parameter twice" awk -v name=tnom -v value=25.0 -f $probes/cards.awk $cases/cards_twice.pm3.spice
expect_failure "other card in another bin" \
  awk -v name=lint -v from=1 -f $probes/cards.awk $cases/cards_other_bin.pm3.spice $cases/cards.pm3.spice

# Length of diffusion on the layout: a ragged strip, a strip through another gate, a lone gate
expect_output "sa and sb measured" \
  "$(printf 'X0\t0.3403\t0.4500\nX1\t0.6542\t0.1500\nX2\t0.2500\t0.3500')" \
  bash -c "awk -v table=$scratch/lod.tsv -f $probes/lod.awk $cases/lod_cell.mag $cases/lod_cell.ext \
    $cases/lod_cell.spice > /dev/null && cut -f1,6,7 $scratch/lod.tsv"
expect_failure "gate of two rectangles" awk -v table=$scratch/lod.tsv -f $probes/lod.awk $cases/lod_ragged_gate.mag \
  $cases/lod_cell.ext $cases/lod_cell.spice
expect_failure "netlist device without a match" awk -v table=$scratch/lod.tsv -f $probes/lod.awk $cases/lod_cell.mag \
  $cases/lod_unmatched.ext $cases/lod_cell.spice
expect_failure "extracted device off every gate" awk -v table=$scratch/lod.tsv -f $probes/lod.awk $cases/lod_cell.mag \
  $cases/lod_no_gate.ext $cases/lod_cell.spice
expect_failure "square gate whose channel runs along y" awk -v table=$scratch/lod.tsv -f $probes/lod.awk \
  tests/cases/netlist/lod_square.mag tests/cases/netlist/lod_square.ext tests/cases/netlist/lod_square.spice

# Single devices: off on either side of half the supply, summed power
expect_output "device nets" "Y,A,VGND,VNB,VPWR,VPB,x1.n1" awk -v mode=nodes -f $probes/device_deck.awk $cases/device_cell.spice
expect_output "devices off around half the supply" "$(printf '%s\n' below:X0:1 below:X1:0 below:X2:1 above:X0:0 above:X1:1 above:X2:1)" \
  bash -c "awk -v mode=deck -v models=/probe/corner.spice -v 'solver=option gmin=1e-15' -v bias=$scratch/bias.tsv \
    -v nodes=Y,A,VGND,VNB,VPWR,VPB,x1.n1 -f $probes/device_deck.awk $cases/device_cell.spice $cases/device_nodes_run.txt \
    > $scratch/device.sp && awk '{ print \$3 \":\" \$4 \":\" \$5 }' $scratch/bias.tsv"
expect_output "device power summed" $'1.8\t25\tbelow\t5.400000e-12\t5.400000e-12\t2\n1.8\t25\tabove\t5.400000e-12\t5.400000e-12\t2' \
  awk -f $probes/device_sum.awk $scratch/bias.tsv $cases/device_currents.txt
expect_failure "device result missing" awk -f $probes/device_sum.awk $scratch/bias.tsv $cases/device_currents_missing.txt
expect_failure "device result garbled" awk -f $probes/device_sum.awk $scratch/bias.tsv $cases/device_currents_garbled.txt
expect_failure "device nodes short" awk -v mode=deck -v models=/probe/corner.spice -v 'solver=option gmin=1e-15' \
  -v bias=$scratch/bias.tsv -v nodes=Y,A -f $probes/device_deck.awk $cases/device_cell.spice $cases/device_nodes_run.txt

# Device lists and the hdll twin's sa, sb, sd
expect_output "same device lists" $'2\t2\t0\t0.8580\t8.680' \
  awk -f $probes/devices.awk $cases/devices_plain.spice $cases/devices_extracted.spice
expect_output "a resized device" $'2\t2\t2\t0.8580\t8.680' \
  awk -f $probes/devices.awk $cases/devices_plain.spice $cases/devices_resized.spice
expect_failure "extracted device without junction sizes" \
  awk -f $probes/devices.awk $cases/devices_plain.spice $cases/devices_no_junction.spice
expect_output "twin's sa, sb, sd" "sa=0.265 sb=0.265 sd=0.28" awk -v cell=case__inv_1 -f $probes/cdl_lod.awk $cases/twin.cdl
expect_failure "twin with two sets" awk -v cell=case__buf_1 -f $probes/cdl_lod.awk $cases/twin.cdl
expect_failure "twin device without sd" awk -v cell=case__and2_1 -f $probes/cdl_lod.awk $cases/twin.cdl
expect_failure "twin nokit" awk -v cell=nokit -f $probes/cdl_lod.awk $cases/twin.cdl

echo "leakage_reasons cases: $failures failed"
[ "$failures" -eq 0 ]
