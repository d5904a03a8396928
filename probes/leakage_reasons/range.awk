# Least and greatest of a column

function fail(message) {
    print "range.awk: " FILENAME ": " message > "/dev/stderr"
    failed = 1
    exit 1
}

BEGIN {
    FS = "\t"
    if (column !~ /^[1-9][0-9]*$/) fail("column must be a positive number")
}

# Track the least and greatest value of the column
{
    value = $column
    if (value !~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/) fail("line " FNR ": '" value "' is not a number")
    if (!count || value + 0 < least) least = value + 0
    if (!count || value + 0 > greatest) greatest = value + 0
    ++count
}

# Print the least and the greatest
END {
    if (failed) exit 1
    if (!count) fail("no values")
    printf "%.6g\t%.6g\n", least, greatest
}
