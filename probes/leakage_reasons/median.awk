# Median absolute error of states

function fail(message) {
    print "median.awk: " FILENAME ": " message > "/dev/stderr"
    failed = 1
    exit 1
}

BEGIN { FS = "\t" }

# Skip unsolved and aborted states
$1 == "state" && ($3 == "unsolved" || $3 == "aborted") { next }

# Read the absolute error of each solved state of compare.awk's outputs
$1 == "state" {
    if ($5 !~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/) fail("line " FNR ": error '" $5 "' is not a number")
    error[++count] = $5 < 0 ? -$5 : $5
}

# Print the median and the count
END {
    if (failed) exit 1
    if (!count) fail("no solved states")
    for (i = 2; i <= count; ++i) {
        held = error[i]
        for (j = i - 1; j >= 1 && error[j] > held; --j) error[j + 1] = error[j]
        error[j + 1] = held
    }
    printf "%.6f\t%d\n", count % 2 ? error[(count + 1) / 2] : 0.5 * (error[count / 2] + error[count / 2 + 1]), count
}
