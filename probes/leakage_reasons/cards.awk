# Model cards with one parameter changed

function fail(message) {
    print "cards.awk: " FILENAME ": " message > "/dev/stderr"
    failed = 1
    exit 1
}

# Set the parameter to value on every card, or with from=1 take each card's value from the card of the same
# name and bin in the first file
BEGIN {
    if (name == "" || (value == "" && !from)) fail("name and value, or name and from=1, must be given")
    pattern = "^\\+ " name " = "
}

FNR == 1 { card = "" }

# Read the values and bins of the other file's cards
from && FILENAME == ARGV[1] {
    if ($1 == ".model") { card = $2; next }
    if ($0 ~ /^\+ lmin = /) { other_bin[card] = $0; next }
    if ($0 ~ pattern) {
        if (card in other_value) fail("card " card " sets " name " twice")
        other_value[card] = $4
    }
    next
}

# Check that the card before set the parameter exactly once
$1 == ".model" {
    if (card != "" && set_count[card] != 1) fail("card " card " sets " name " " set_count[card] + 0 " times")
    card = $2
    ++cards
    print
    next
}

# Check that the other file's card has the same bin
/^\+ lmin = / && from {
    if (!(card in other_bin)) fail("no card " card " in " ARGV[1])
    if (other_bin[card] != $0) fail("card " card " has other bin limits in " ARGV[1])
}

# Replace the parameter's value
$0 ~ pattern {
    if (card == "") fail("line " FNR ": " name " outside a card")
    ++set_count[card]
    if (from) {
        if (!(card in other_value)) fail("card " card " of " ARGV[1] " does not set " name)
        print "+ " name " = " other_value[card]
    } else {
        print "+ " name " = " value
    }
    next
}

{ print }

END {
    if (failed) exit 1
    if (!cards) fail("no model cards")
    if (set_count[card] != 1) fail("card " card " sets " name " " set_count[card] + 0 " times")
}
