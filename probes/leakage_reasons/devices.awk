# Device lists of two netlists

function fail(message) {
    print "devices.awk: " FILENAME ": " message > "/dev/stderr"
    failed = 1
    exit 1
}

function field(name,    i) {
    for (i = 7; i <= NF; ++i)
        if (index($i, name "=") == 1) return substr($i, length(name) + 2)
    return ""
}

# Key each device by model, gate, the channel nets in either order, bulk, W and L
/^X/ {
    file = FILENAME == ARGV[1] ? 1 : 2
    width = field("w"); length_um = field("l")
    if (width == "" || length_um == "") fail("line " FNR ": device without w and l")
    pair = $2 < $4 ? $2 " " $4 : $4 " " $2
    key = $6 " " $3 " " pair " " $5 " " width + 0 " " length_um + 0
    count[file, key] += 1
    keys[key] = 1
    ++devices[file]

    # Sum the extraction's junction areas and perimeters
    if (file == 2) {
        for (i = 1; i <= 4; ++i) if (field(substr("adaspdps", 2 * i - 1, 2)) == "") fail("line " FNR ": no junction size")
        area += field("ad") + field("as")
        perimeter += field("pd") + field("ps")
    }
}

# Print the device counts, the number of keys that differ and the junction sums
END {
    if (failed) exit 1
    if (!devices[1] || !devices[2]) fail("a netlist has no devices")
    differ = 0
    for (key in keys) if (count[1, key] != count[2, key]) ++differ
    printf "%d\t%d\t%d\t%.4f\t%.3f\n", devices[1], devices[2], differ, area, perimeter
}
