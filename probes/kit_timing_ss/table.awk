# One entry of a kit cell's timing table at a grid point

function fail(message) {
    print "table.awk: " FILENAME ": " message > "/dev/stderr"
    failed = 1
    exit 1
}

function number(text) {
    return text ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/
}

# Name in the parentheses of a group line such as pin ("Y") {
function group_name(line) {
    sub(/^[^(]*\([ \t]*"?/, "", line)
    sub(/"?[ \t]*\).*/, "", line)
    return line
}

# Quoted text of an attribute such as related_pin : "A1";
function attribute(line) {
    sub(/^[^:]*:[ \t]*"?/, "", line)
    sub(/"?[ \t]*;.*/, "", line)
    return line
}

# Split the quoted lists of index_N("...") or values("...", "...") into one list, and count its rows
function read_list(text, list,    count, rows, quoted, items, i, n) {
    count = 0; rows = 0
    while (match(text, /"[^"]*"/)) {
        quoted = substr(text, RSTART + 1, RLENGTH - 2)
        text = substr(text, RSTART + RLENGTH)
        ++rows
        n = split(quoted, items, /[ \t]*,[ \t]*/)
        for (i = 1; i <= n; ++i) {
            gsub(/^[ \t]+|[ \t]+$/, "", items[i])
            if (!number(items[i])) fail("'" items[i] "' in a list of " table " is not a number")
            list[++count] = items[i] + 0
        }
    }
    list["rows"] = rows
    return count
}

# Position of a value in an index, within a relative 1e-6
function position(list, count, wanted, what,    i, found) {
    found = 0
    for (i = 1; i <= count; ++i)
        if (list[i] - wanted <= 1e-6 * wanted && wanted - list[i] <= 1e-6 * wanted) {
            if (found) fail(what " " wanted " is in the index twice")
            found = i
        }
    if (!found) fail(what " " wanted " is not a grid point of " table " of " cell " " pin " from " related)
    return found
}

BEGIN {
    if (cell == "" || pin == "" || related == "" || table == "") fail("cell, pin, related and table must be given")
    if (!number(slew) || !number(load) || slew <= 0 || load <= 0) fail("slew and load must be positive numbers")
}

# Track the brace depth of every group
{
    line = $0
    opening = gsub(/\{/, "{", line)
    closing = gsub(/\}/, "}", line)
}

# Read each table template's variables
/^[ \t]*lu_table_template[ \t]*\(/ { template = group_name($0); template_depth = depth + 1 }
template != "" && /^[ \t]*variable_[12][ \t]*:/ {
    variable = $0; sub(/^[ \t]*/, "", variable); sub(/[ \t]*:.*/, "", variable)
    variables[template, variable] = attribute($0)
}

# Find the cell, its output pin and that pin's timing groups
/^[ \t]*cell[ \t]*\(/ { in_cell = group_name($0) == cell; if (in_cell) { ++cells; cell_depth = depth + 1 } }
in_cell && /^[ \t]*pin[ \t]*\(/ { if (group_name($0) == pin) { in_pin = 1; pin_depth = depth + 1 } }
in_pin && /^[ \t]*timing[ \t]*\([ \t]*\)/ {
    in_timing = 1; timing_depth = depth + 1
    group_related = ""; group_table = 0; group_text = ""; group_template = ""; reading = ""
}

# Collect the asked table of the timing group, which may span lines
in_timing && !reading && $0 ~ ("^[ \t]*" table "[ \t]*\\(") {
    if (group_table) fail("a timing group holds " table " twice")
    group_table = 1
    group_template = group_name($0)
    index_1_text = ""; index_2_text = ""; values_text = ""
    table_depth = depth + 1
}
table_depth && depth >= table_depth && /^[ \t]*index_1[ \t]*\(/ { reading = "index_1" }
table_depth && depth >= table_depth && /^[ \t]*index_2[ \t]*\(/ { reading = "index_2" }
table_depth && depth >= table_depth && /^[ \t]*values[ \t]*\(/ { reading = "values" }
reading == "index_1" { index_1_text = index_1_text $0 }
reading == "index_2" { index_2_text = index_2_text $0 }
reading == "values" { values_text = values_text $0 }
reading != "" && /\)[ \t]*;/ { reading = "" }
in_timing && /^[ \t]*related_pin[ \t]*:/ { group_related = attribute($0) }

# Close the groups that end on this line, and keep the timing group of the related pin
{
    depth += opening - closing
    if (depth < 0) fail("line " FNR ": more braces close than open")
    if (table_depth && depth < table_depth) {
        taken_index_1 = index_1_text; taken_index_2 = index_2_text; taken_values = values_text
        taken_template = group_template
        table_depth = 0
    }
    if (in_timing && depth < timing_depth) {
        in_timing = 0
        if (group_related == "") fail("line " FNR ": a timing group of " pin " has no related_pin")
        if (group_related == related) {
            ++groups
            if (!group_table) fail("the timing group of " pin " from " related " has no " table)
            index_1_kept = taken_index_1; index_2_kept = taken_index_2; values_kept = taken_values
            template_kept = taken_template
        }
    }
    if (in_pin && depth < pin_depth) in_pin = 0
    if (in_cell && depth < cell_depth) in_cell = 0
    if (template != "" && depth < template_depth) template = ""
}

# Print the entry at the asked slew and load
END {
    if (failed) exit 1
    if (depth != 0) fail("the braces do not balance")
    if (cells != 1) fail(cells + 0 " cells named " cell)
    if (groups != 1) fail(groups + 0 " timing groups of " pin " from " related ", where one is read")
    first = variables[template_kept, "variable_1"]; second = variables[template_kept, "variable_2"]
    if (first == "input_net_transition" && second == "total_output_net_capacitance") slew_index = 1
    else if (first == "total_output_net_capacitance" && second == "input_net_transition") slew_index = 2
    else fail("template " template_kept " has variables '" first "' and '" second "'")
    count_1 = read_list(index_1_kept, index_1)
    count_2 = read_list(index_2_kept, index_2)
    count_values = read_list(values_kept, values)
    if (!count_1 || !count_2) fail(table " of " pin " from " related " has no index_1 or index_2")
    if (count_values != count_1 * count_2 || values["rows"] != count_1)
        fail(table " holds " count_values " values in " values["rows"] " rows for a " count_1 " by " count_2 " index")
    if (slew_index == 1) { row = position(index_1, count_1, slew, "slew"); column = position(index_2, count_2, load, "load") }
    else { row = position(index_1, count_1, load, "load"); column = position(index_2, count_2, slew, "slew") }
    printf "%.10g\n", values[(row - 1) * count_2 + column]
}
