# sa, sb and sd of a CDL cell

function fail(message) {
    print "cdl_lod.awk: " FILENAME ": " message > "/dev/stderr"
    failed = 1
    exit 1
}

# Record the sa, sb and sd of the device line gathered so far
function finish(    i, count, part, sa, sb, sd, triple) {
    if (device == "") return
    count = split(device, part, /[ \t]+/)
    sa = sb = sd = ""
    for (i = 1; i <= count; ++i) {
        if (part[i] ~ /^sa=/) sa = part[i]
        if (part[i] ~ /^sb=/) sb = part[i]
        if (part[i] ~ /^sd=/) sd = part[i]
    }
    if (sa == "" || sb == "" || sd == "") fail(cell ": device " part[1] " lacks sa, sb or sd")
    triple = sa " " sb " " sd
    if (!(triple in seen)) { seen[triple] = 1; ++triples; first = triple }
    ++devices
    device = ""
}

BEGIN { if (cell == "") fail("no cell given") }

# Gather each device line of the cell with its continuation lines
toupper($1) == ".SUBCKT" && $2 == cell { inside = 1; found = 1; next }

inside && /^\+/ { device = device " " substr($0, 2); next }

inside { finish() }

inside && toupper($1) == ".ENDS" { inside = 0; next }

inside && toupper(substr($1, 1, 1)) == "M" { device = $0 }

# Print the one set of values that every device carries
END {
    if (failed) exit 1
    if (!found) fail("no cell " cell)
    if (!devices) fail(cell " has no devices")
    if (triples != 1) fail(cell ": its devices carry " triples " different sa, sb, sd")
    print first
}
