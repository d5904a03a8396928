# Summed power of single devices

function fail(message) {
    print "device_sum.awk: " FILENAME ": " message > "/dev/stderr"
    failed = 1
    exit 1
}

function number(text) {
    return text ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/
}

# Read each device's off flag and terminal voltages
FILENAME == ARGV[1] {
    if (NF != 9 || ($5 != "0" && $5 != "1")) fail("line " FNR " is garbled")
    key = $1 SUBSEP $2 SUBSEP $3
    if (!(key in state_seen)) { state_seen[key] = 1; order[++states] = key }
    device_key = key SUBSEP $4
    if (device_key in off) fail("device " $4 " twice in state " $3)
    off[device_key] = $5
    for (t = 1; t <= 4; ++t) volts[device_key, t] = $(5 + t)
    ++expected
    next
}

# Sum voltage times current over each device's terminals
$1 == "PROBE_DEVICE" {
    if (NF != 9) fail("line " FNR " has " NF " fields")
    device_key = $2 SUBSEP $3 SUBSEP $4 SUBSEP $5
    if (!(device_key in off)) fail("line " FNR ": device " $5 " in state " $4 " has no bias")
    if (device_key in done) fail("line " FNR ": device " $5 " in state " $4 " twice")
    done[device_key] = 1
    watts = 0
    for (t = 1; t <= 4; ++t) {
        if (!number($(5 + t))) fail("line " FNR ": current '" $(5 + t) "'")
        watts -= volts[device_key, t] * $(5 + t)
    }
    key = $2 SUBSEP $3 SUBSEP $4
    all_sum[key] += watts
    if (off[device_key]) { off_sum[key] += watts; ++off_count[key] }
    ++found
}

# Print the off devices' power, every device's power and the off count of each state
END {
    if (failed) exit 1
    if (found != expected) fail("results for " found + 0 " of " expected + 0 " devices")
    for (i = 1; i <= states; ++i) {
        split(order[i], part, SUBSEP)
        printf "%s\t%s\t%s\t%.6e\t%.6e\t%d\n", part[1], part[2], part[3], off_sum[order[i]], all_sum[order[i]],
            off_count[order[i]]
    }
}
