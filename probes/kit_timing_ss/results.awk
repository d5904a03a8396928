# Drain current or delays of a probe run log

function fail(message) {
    print "results.awk: " FILENAME ": " message > "/dev/stderr"
    failed = 1
    exit 1
}

function number(text) {
    return text ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/
}

BEGIN {
    if (kind != "drain" && kind != "delay") fail("kind must be drain or delay")
    if (kind == "delay" && (!number(supply) || supply <= 0)) fail("a delay run needs its supply")
    # An output that has not come within 1% of the supply of its rail has not finished its edge
    settle_fraction = 0.01
}

# Read the drain current, which flows into the drain source's negative side
kind == "drain" && $1 == "PROBE_DRAIN" {
    if (NF != 2 || !number($2)) fail("line " FNR ": '" $0 "' is garbled")
    if (++drains > 1) fail("more than one PROBE_DRAIN line")
    drain = -$2
    if (drain <= 0) fail("line " FNR ": the drain draws no current")
}

# Read each output edge's delay and the output's last level
kind == "delay" && $1 == "PROBE_DELAY" {
    edge = $2
    if (NF != 4 || (edge != "fall" && edge != "rise")) fail("line " FNR ": '" $0 "' is garbled")
    if (edge in delay) fail("line " FNR ": the " edge " edge is there twice")
    if (!number($3) || !number($4)) fail("line " FNR ": the " edge " edge's delay or level is not a number")
    if ($3 <= 0) fail("line " FNR ": the " edge " delay is not positive")
    rail = edge == "rise" ? supply : 0
    if ($4 - rail > settle_fraction * supply || rail - $4 > settle_fraction * supply)
        fail("line " FNR ": the output ends at " $4 " V, not within 1% of the supply of " rail " V")
    delay[edge] = $3 + 0
}

END {
    if (failed) exit 1
    if (kind == "drain") {
        if (!drains) fail("no PROBE_DRAIN line")
        printf "%.6e\n", drain
        exit 0
    }
    if (!("fall" in delay) || !("rise" in delay)) fail("a PROBE_DELAY line of each edge is missing")
    printf "fall\t%.6e\nrise\t%.6e\n", delay["fall"], delay["rise"]
}
