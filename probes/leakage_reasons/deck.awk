# Probe deck from an omber kit deck

function fail(message) {
    print "deck.awk: " FILENAME ": " message > "/dev/stderr"
    failed = 1
    exit 1
}

function kept_supply(value,    i) {
    for (i = 1; i <= supply_count; ++i)
        if (value + 0 == supply_list[i] + 0) return 1
    return 0
}

function kept_temperature(value,    i) {
    for (i = 1; i <= temperature_count; ++i)
        if (value + 0 == temperature_list[i] + 0) return 1
    return 0
}

# Keep the asked temperatures of a list, joined with the separator given
function keep_temperatures(text, separator,    count, i, all, kept) {
    count = split(text, all, /[, ]+/)
    kept = ""
    for (i = 1; i <= count; ++i)
        if (all[i] != "" && kept_temperature(all[i])) kept = kept (kept == "" ? "" : separator) all[i]
    return kept
}

# Read the netlist and models to include, the supplies and temperatures to keep and the nodes to echo
BEGIN {
    if (netlist == "" || models == "") fail("netlist and models must be given")
    supply_count = split(supplies, supply_list, ",")
    temperature_count = split(temperatures, temperature_list, ",")
    if (!supply_count || !temperature_count) fail("supplies and temperatures must be given")
    node_count = nodes == "" ? 0 : split(nodes, node_list, ",")
}

# Keep the result declarations of the supplies and temperatures kept
/^\*@ OMBER_(LEAK|GMIN) grid=/ {
    supply = $0; sub(/.* supply=/, "", supply); sub(/ .*/, "", supply)
    if (!kept_supply(supply)) next
    listed = $0; sub(/.* temp=/, "", listed); sub(/ .*/, "", listed)
    kept = keep_temperatures(listed, ",")
    if (kept == "") next
    sub(/ temp=[^ ]*/, " temp=" kept)
    print
    next
}

# Swap the includes of the models and of the cell
/^\.include / {
    if ($0 ~ /corners\//) { print ".include \"" models "\""; swapped_models = 1; next }
    if ($0 ~ /netlist\//) { print ".include \"" netlist "\""; swapped_netlist = 1; next }
    fail("line " FNR ": include of neither the models nor the netlist")
}

# Echo the note once at the start
/^set noaskquit$/ {
    print
    if (note != "") print "echo \"PROBE_NOTE " note "\""
    next
}

# Keep or drop each supply block up to its end
/^\* supply .* V$/ {
    in_block = 1
    keep_block = kept_supply($3)
    if (keep_block) ++blocks
}

# Keep the asked temperatures of a kept block, and drop a block that has none
in_block && /^foreach temperature / {
    kept = keep_temperatures(substr($0, length("foreach temperature ") + 1), " ")
    if (keep_block && kept == "") keep_block = 0
    if (keep_block) { print "foreach temperature " kept; ++loops }
    next
}

in_block && /^end$/ {
    if (keep_block) print
    in_block = 0
    next
}

in_block && !keep_block { next }

# Echo the node voltages after each state's operating point
/^echo "OMBER_LEAK / {
    print
    if (node_count) {
        state = $0; sub(/^echo "OMBER_LEAK [^ ]* [^ ]* \$supply \$temperature /, "", state); sub(/ .*/, "", state)
        line = "echo \"PROBE_NODES $supply $temperature " state
        for (i = 1; i <= node_count; ++i) line = line " $&v(" node_list[i] ")"
        print line "\""
    }
    next
}

{ print }

END {
    if (failed) exit 1
    if (!swapped_models || !swapped_netlist) fail("the models or the netlist include was not found")
    if (blocks != supply_count) fail("kept " blocks + 0 " supply blocks of " supply_count " asked for")
    if (loops != blocks) fail("a kept supply block has no temperature asked for")
}
