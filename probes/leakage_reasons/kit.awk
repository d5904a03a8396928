# Leakage states of a shipped Liberty cell

function fail(message) {
    print "kit.awk: " FILENAME ": " message > "/dev/stderr"
    failed = 1
    exit 1
}

function number(text) {
    return text ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/
}

BEGIN {
    if (cell == "") fail("no cell given")
    scale["W"] = 1; scale["mW"] = 1e-3; scale["uW"] = 1e-6; scale["nW"] = 1e-9; scale["pW"] = 1e-12; scale["fW"] = 1e-15
}

# Read the leakage unit from the header
/leakage_power_unit/ {
    text = $0
    sub(/.*leakage_power_unit[ \t]*:[ \t]*"?/, "", text)
    sub(/"?[ \t]*;.*/, "", text)
    count = text; sub(/[a-zA-Z]+$/, "", count)
    unit = text; sub(/^[0-9.]+/, "", unit)
    if (!number(count) || !(unit in scale)) fail("leakage_power_unit '" text "' is not understood")
    watts = count * scale[unit]
    next
}

# Find the cell and its end
/^[ \t]*cell[ \t]*\(/ {
    name = $0
    sub(/^[ \t]*cell[ \t]*\([ \t]*"?/, "", name)
    sub(/"?[ \t]*\).*/, "", name)
    inside = 0
    if (name == cell) { inside = 1; found = 1 }
    next
}

# Collect each leakage_power group of the cell
inside && /^[ \t]*leakage_power[ \t]*\([ \t]*\)/ { group = 1; value = ""; when = ""; next }

group && /^[ \t]*value[ \t]*:/ {
    value = $0
    sub(/^[ \t]*value[ \t]*:[ \t]*"?/, "", value)
    sub(/"?[ \t]*;.*/, "", value)
    next
}

group && /^[ \t]*when[ \t]*:/ {
    when = $0
    sub(/^[ \t]*when[ \t]*:[ \t]*"/, "", when)
    sub(/"[ \t]*;.*/, "", when)
    next
}

group && /}/ {
    group = 0
    if (watts == "") fail("no leakage_power_unit before cell " cell)
    if (when == "" || when ~ /[ \t"]/) fail("a leakage group of " cell " has no clean when string")
    if (!number(value) || value <= 0) fail("leakage value '" value "' of " cell " " when " is not a positive number")
    if (when in seen) fail(cell " lists " when " twice")
    seen[when] = 1

    # Print the when string and the value in W
    printf "%s\t%.6e\n", when, value * watts
    ++states
}

END {
    if (failed) exit 1
    if (!found) fail("no cell " cell)
    if (!states) fail("cell " cell " has no leakage states")
}
