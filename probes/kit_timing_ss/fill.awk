# Deck from a template and its values

function fail(message) {
    print "fill.awk: " FILENAME ": " message > "/dev/stderr"
    failed = 1
    exit 1
}

# Read the values, one name and value a line separated by a tab
FILENAME == ARGV[1] {
    tab = index($0, "\t")
    if (tab < 2) fail("line " FNR " has no name and value")
    name = substr($0, 1, tab - 1)
    if (name !~ /^[a-z_]+$/) fail("line " FNR ": '" name "' is not a placeholder name")
    if (name in value) fail(name " given twice")
    value[name] = substr($0, tab + 1)
    if (value[name] == "") fail(name " has no value")
    used[name] = 0
    next
}

# Replace every placeholder of the template
{
    line = $0
    out = ""
    while (match(line, /\{\{[^}]*\}\}/)) {
        name = substr(line, RSTART + 2, RLENGTH - 4)
        if (!(name in value)) fail("line " FNR ": no value for {{" name "}}")
        out = out substr(line, 1, RSTART - 1) value[name]
        used[name] = 1
        line = substr(line, RSTART + RLENGTH)
    }
    if (index(line, "{{") || index(line, "}}")) fail("line " FNR ": a placeholder is not closed")
    print out line
    ++lines
}

# Fail on a value that the template never asks for
END {
    if (failed) exit 1
    if (!lines) fail("the template is empty")
    for (name in used) if (!used[name]) fail("the template has no {{" name "}}")
}
