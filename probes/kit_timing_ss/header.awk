# Units, thresholds and nominal conditions of a Liberty header

function fail(message) {
    print "header.awk: " FILENAME ": " message > "/dev/stderr"
    failed = 1
    exit 1
}

function number(text) {
    return text ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/
}

function keep(name, text) {
    if (name in fact) fail(name " is given twice")
    if (!number(text)) fail(name " is '" text "'")
    fact[name] = text + 0
}

BEGIN {
    wanted_count = split("input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise output_threshold_pct_fall " \
        "slew_lower_threshold_pct_rise slew_upper_threshold_pct_rise slew_lower_threshold_pct_fall " \
        "slew_upper_threshold_pct_fall slew_derate_from_library nom_voltage nom_temperature", wanted, " ")
    seconds["s"] = 1; seconds["ms"] = 1e-3; seconds["us"] = 1e-6; seconds["ns"] = 1e-9; seconds["ps"] = 1e-12
    farads["ff"] = 1e-15; farads["pf"] = 1e-12; farads["nf"] = 1e-9
}

# Stop at the first cell, because the header ends there
/^[ \t]*cell[ \t]*\(/ { nextfile }

/^[ \t]*time_unit[ \t]*:/ {
    text = $0
    sub(/^[ \t]*time_unit[ \t]*:[ \t]*"?/, "", text)
    sub(/"?[ \t]*;.*/, "", text)
    count = text; sub(/[a-z]+$/, "", count)
    unit = text; sub(/^[0-9.]+/, "", unit)
    if (count == "" || !number(count) || !(unit in seconds)) fail("time_unit '" text "' is not understood")
    keep("time_unit_seconds", count * seconds[unit])
    next
}

/^[ \t]*capacitive_load_unit[ \t]*\(/ {
    text = $0
    sub(/^[ \t]*capacitive_load_unit[ \t]*\([ \t]*/, "", text)
    sub(/[ \t]*\)[ \t]*;.*/, "", text)
    split(text, part, /[ \t]*,[ \t]*/)
    unit = tolower(part[2]); gsub(/"/, "", unit)
    if (!number(part[1]) || !(unit in farads)) fail("capacitive_load_unit '" text "' is not understood")
    keep("capacitance_unit_farads", part[1] * farads[unit])
    next
}

# Take each wanted attribute
/^[ \t]*[a-z_]+[ \t]*:/ {
    name = $0
    sub(/^[ \t]*/, "", name)
    sub(/[ \t]*:.*/, "", name)
    for (i = 1; i <= wanted_count; ++i) {
        if (wanted[i] != name) continue
        text = $0
        sub(/^[^:]*:[ \t]*"?/, "", text)
        sub(/"?[ \t]*;.*/, "", text)
        keep(name, text)
    }
}

# Print every fact, in a fixed order
END {
    if (failed) exit 1
    wanted[++wanted_count] = "time_unit_seconds"
    wanted[++wanted_count] = "capacitance_unit_farads"
    for (i = 1; i <= wanted_count; ++i) {
        if (!(wanted[i] in fact)) fail("no " wanted[i] " in the header")
        printf "%s\t%.10g\n", wanted[i], fact[wanted[i]]
    }
}
