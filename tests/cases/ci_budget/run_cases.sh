#!/usr/bin/env bash
# Cases of the CI budget script on made-up logs
set -uo pipefail

here=$(dirname "$0")
failures=0
err=$(mktemp)
budget() { bash scripts/ci-budget --commit 0000000 --where "made-up logs" "$@"; }

fail() {
    echo "ci-budget: FAIL $1"
    failures=$((failures + 1))
}

# Sum the groups and take the slowest run, in either order
for order in "fast slow" "slow fast"; do
    set -- $order
    out=$(budget "$here/$1.txt" "$here/$2.txt") || fail "the pair $order was refused"
    echo "$out" | grep -q "The slowest took 1700 s of" || fail "the slowest of $order is not 1700 s"
    echo "$out" | grep -q "at most 3400 core-seconds on its two cores, which leaves 1900 s of the hour" ||
        fail "the core-seconds and the time left of $order"
    echo "$out" | grep -q "^| timing rounds | 1 | 30.0 | 30.0 |$" || fail "the timing group of $order"
    echo "$out" | grep -q "^| set-up and comparison | 50 | 250 |$\|^| set-up and comparison | 250 | 50 |$" || fail "the set-up time of $order"
    echo "$out" | grep -q "^| build/runs/hd/extracted/sky130_fd_sc_hd__a21oi_2/tt_1v80/variability | 350.5 |$" || fail "the longest run of $order"
done
out=$(budget "$here/fast.txt")
for line in "| hd kit scripts, plain netlists | 1 | 5.5 |" "| hd kit scripts, extracted netlists | 1 | 6.5 |" \
    "| hdll kit scripts | 1 | 2.0 |" "| hd target scripts | 1 | 4.0 |" "| hdll target scripts | 1 | 3.0 |" \
    "| raw unseen points | 1 | 8.0 |" "| anchored unseen points | 1 | 7.0 |" "| single-device runs | 2 | 0.9 |" \
    "| timing rounds, validation library | 1 | 40.0 |" "| timed paths | 1 | 6.0 |" \
    "| signoff run of the validation library and the kit timing report | 50 |" \
    "Verdicts: SIGNOFF OPEN (hd) and SIGNOFF OPEN (hd-kit)." \
    "| all timed runs | 16 | 470.4 |" "| whole of .ci/run | 1500 |"; do
    echo "$out" | grep -qxF "$line" || fail "no line '$line'"
done
[ "$failures" -eq 0 ] && echo "ci-budget: sums and the slowest run as expected"

# A log without a phase, with a garbled time, without the comparison, or missing, fails with its reason
for case in "no_signoff:lacks the signoff time" "no_validation:lacks the validation sign-off time" \
    "garbled:garbled line" "not_compared:lacks the comparison" \
    "missing:is missing"; do
    name=${case%%:*}
    if budget "$here/$name.txt" > /dev/null 2> "$err"; then
        fail "the $name log was accepted"
    elif ! grep -q "${case#*:}" "$err"; then
        fail "the $name log failed for another reason: $(head -1 "$err")"
    else
        echo "ci-budget: the $name log fails as it must: $(head -1 "$err")"
    fi
done
budget > /dev/null 2>&1 && fail "no log was accepted"

rm -f "$err"
[ "$failures" -eq 0 ] && echo "ci-budget: all cases passed"
exit $(( failures > 0 ))
