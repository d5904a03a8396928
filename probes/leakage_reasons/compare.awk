# Leakage against the kit at one corner

function fail(message) {
    print "compare.awk: " message > "/dev/stderr"
    failed = 1
    exit 1
}

function number(text) {
    return text ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/
}

function absolute(x) {
    return x < 0 ? -x : x
}

function median(list, n,    i, j, held, sorted) {
    for (i = 1; i <= n; ++i) sorted[i] = list[i]
    for (i = 2; i <= n; ++i) {
        held = sorted[i]
        for (j = i - 1; j >= 1 && sorted[j] > held; --j) sorted[j + 1] = sorted[j]
        sorted[j + 1] = held
    }
    return n % 2 ? sorted[(n + 1) / 2] : 0.5 * (sorted[n / 2] + sorted[n / 2 + 1])
}

BEGIN {
    if (!number(supply) || !number(temperature)) fail("supply and temperature must be numbers")
}

# Read the kit states in the kit's order
FILENAME == ARGV[1] {
    if (NF != 2 || !number($2) || $2 <= 0) fail(FILENAME ": line " FNR " is not a state and a positive value")
    if ($1 in kit) fail(FILENAME ": " $1 " twice")
    kit[$1] = $2
    order[++states] = $1
    next
}

# Read our states at this corner
{
    if (NF != 6 || !number($1) || !number($2)) fail(FILENAME ": line " FNR " is garbled")
    if (!($6 == "aborted" && $4 == "-") && !(number($4) && ($6 == "0" || $6 == "1")))
        fail(FILENAME ": line " FNR " is garbled")
    if ($1 + 0 != supply + 0 || $2 + 0 != temperature + 0) next
    if (!($3 in kit)) fail(FILENAME ": the kit has no state " $3)
    if ($3 in ours) fail(FILENAME ": " $3 " twice")
    ours[$3] = $4
    solved[$3] = $6
}

END {
    if (failed) exit 1
    if (!states) fail(ARGV[1] ": no kit states")
    # Pair every state, leaving unsolved and aborted ones out of the medians. The first state in the kit's order
    # is the worst on a tie
    worst = 0; count = 0; unsolved = 0; aborted = 0
    for (i = 1; i <= states; ++i) {
        state = order[i]
        if (!(state in ours)) fail(ARGV[2] ": no result for the kit's state " state)
        if (solved[state] == "aborted") {
            ++aborted
            printf "state\t%s\taborted\t%.6e\t\n", state, kit[state]
            continue
        }
        if (!solved[state]) {
            ++unsolved
            printf "state\t%s\tunsolved\t%.6e\t\n", state, kit[state]
            continue
        }
        error = (ours[state] - kit[state]) / kit[state]
        ++count
        signed[count] = error
        unsigned[count] = absolute(error)
        name[count] = state
        if (!worst || unsigned[count] > unsigned[worst]) worst = count
        printf "state\t%s\t%.6e\t%.6e\t%.6f\n", state, ours[state], kit[state], error
    }
    # Print the summary: solved count, median signed and absolute error, worst state and its error, unsolved and
    # aborted counts
    if (!count) {
        printf "summary\t0\t-\t-\t-\t-\t%d\t%d\n", unsolved, aborted
        exit 0
    }
    printf "summary\t%d\t%.6f\t%.6f\t%s\t%.6f\t%d\t%d\n", count, median(signed, count), median(unsigned, count),
        name[worst], signed[worst], unsolved, aborted
}
