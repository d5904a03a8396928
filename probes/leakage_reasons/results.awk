# Leakage power of every state in a run log

function fail(message) {
    print "results.awk: " FILENAME ": " message > "/dev/stderr"
    failed = 1
    exit 1
}

function number(text) {
    return text ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/
}

function absolute(x) {
    return x < 0 ? -x : x
}

# Read the field names of the deck's OMBER_LEAK line and the input pins
BEGIN {
    count = split(values, names, ",")
    if (count < 4 || names[1] != "i_vpwr" || names[2] != "i_vpb") fail("values must start with i_vpwr,i_vpb")
    split(inputs, pins, ",")
    for (i in pins) input["i_" pins[i]] = 1
    # Use omber's balance test: the currents sum to within 1% of the largest or 2 fA
    balance_fraction = 0.01
    balance_floor = 2e-15
}

$1 == "OMBER_LEAK" {
    supply = $4; temperature = $5; state = $6
    key = supply SUBSEP temperature SUBSEP state
    if (key in seen) fail("state " state " at " supply " V, " temperature " C twice")
    seen[key] = 1
    ++rows

    # Mark a state whose op was aborted, which leaves every value empty
    if (NF == 6) {
        printf "%s\t%s\t%s\t-\t-\taborted\n", supply, temperature, state
        next
    }
    if (NF != 6 + count) fail("line " FNR " has " NF " fields, expected " 6 + count)
    for (i = 1; i <= count; ++i) {
        if (!number($(6 + i))) fail("line " FNR ": " names[i] " is '" $(6 + i) "'")
        field[names[i]] = $(6 + i) + 0
    }

    # Balance every source current
    sum = 0; largest = 0; input_largest = 0
    for (i = 1; i <= count; ++i) {
        if (names[i] !~ /^i_/) continue
        sum += field[names[i]]
        if (absolute(field[names[i]]) > largest) largest = absolute(field[names[i]])
        if ((names[i] in input) && absolute(field[names[i]]) > input_largest) input_largest = absolute(field[names[i]])
    }
    allowed = balance_fraction * largest
    if (allowed < balance_floor) allowed = balance_floor
    solved = absolute(sum) <= allowed

    # Add the held latch node's source to the supply power where the stored level is high, as omber counts it
    watts = -(field["i_vpwr"] + field["i_vpb"]) * supply
    if ("i_hold_high" in field) {
        stored = state ~ /(^|&)Q($|&)/
        watts -= (field["i_hold_high"] + field["i_hold_low"]) * (stored ? supply : 0)
    }
    # Print supply, temperature, state, watts, the largest input current and 1 where the op solved
    printf "%s\t%s\t%s\t%.6e\t%.3e\t%d\n", supply, temperature, state, watts, input_largest, solved
}

END {
    if (failed) exit 1
    if (!rows) fail("no OMBER_LEAK lines")
}
