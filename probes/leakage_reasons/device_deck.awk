# Single-device deck at each state's bias

function fail(message) {
    print "device_deck.awk: " FILENAME ": " message > "/dev/stderr"
    failed = 1
    exit 1
}

function number(text) {
    return text ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/
}

# Name an internal net under x1, as the cell deck does
function net(name) {
    return (name in port) ? name : "x1." name
}

# Print the cell's nets with mode=nodes, or write the deck from a cell run's PROBE_NODES lines with mode=deck
BEGIN {
    if (mode != "nodes" && mode != "deck") fail("mode must be nodes or deck")
    if (mode == "deck" && (models == "" || solver == "" || bias == "" || nodes == ""))
        fail("models, solver, bias and nodes must be given")
    if (mode == "deck") node_count = split(nodes, node_list, ",")
}

# Read the ports and devices of the cell
FILENAME == ARGV[1] && tolower($1) == ".subckt" {
    cell = $2
    for (i = 3; i <= NF; ++i) port[$i] = 1
    next
}

FILENAME == ARGV[1] && /^X/ {
    if (cell == "") fail("device before the .subckt line")
    if (NF < 8) fail("line " FNR ": device line too short")
    ++devices
    name[devices] = $1
    terminal[devices, 1] = net($2); terminal[devices, 2] = net($3); terminal[devices, 3] = net($4)
    terminal[devices, 4] = net($5)
    model[devices] = $6
    sizes = ""
    for (i = 7; i <= NF; ++i) sizes = sizes " " $i
    parameters[devices] = sizes
    polarity[devices] = $6 ~ /nfet/ ? "n" : $6 ~ /pfet/ ? "p" : ""
    if (polarity[devices] == "") fail("line " FNR ": " $6 " is neither an nfet nor a pfet")
    for (t = 1; t <= 4; ++t)
        if (!(terminal[devices, t] in listed)) { listed[terminal[devices, t]] = 1; net_list[++nets] = terminal[devices, t] }
    next
}

FILENAME == ARGV[1] { next }

# Read the node voltages of each state
$1 == "PROBE_NODES" {
    if (NF != 4 + node_count) fail("line " FNR ": " NF - 4 " voltages for " node_count " nodes")
    ++states
    state_supply[states] = $2; state_temperature[states] = $3; state_name[states] = $4
    for (i = 1; i <= node_count; ++i) {
        if (!number($(4 + i))) fail("line " FNR ": voltage of " node_list[i] " is '" $(4 + i) "'")
        voltage[states, node_list[i]] = $(4 + i)
    }
}

END {
    if (failed) exit 1
    if (!devices) fail("no devices in " ARGV[1])
    if (mode == "nodes") {
        line = ""
        for (i = 1; i <= nets; ++i) line = line (i > 1 ? "," : "") net_list[i]
        print line
        exit 0
    }
    if (!states) fail("no PROBE_NODES lines")
    for (d = 1; d <= devices; ++d)
        for (t = 1; t <= 4; ++t)
            if (!((1, terminal[d, t]) in voltage)) fail("no voltage of " terminal[d, t] " for " name[d])

    # Give each device its own four sources
    print "* single devices of " cell
    print ".param mc_mm_switch=0 mc_pr_switch=0"
    print ".include \"" models "\""
    split("D G S B", letter, " ")
    for (d = 1; d <= devices; ++d) {
        print name[d] " d_" name[d] " g_" name[d] " s_" name[d] " b_" name[d] " " model[d] parameters[d]
        for (t = 1; t <= 4; ++t) print "V" letter[t] "_" name[d] " " tolower(letter[t]) "_" name[d] " 0 0"
    }

    # Run one operating point for each state, and write each device's bias and whether it is off. A device is
    # off when its gate is less than half the supply past its source
    print ".control"
    print "set num_threads=1"
    print "set noaskquit"
    print "alterparam MC_MM_SWITCH=0"
    for (s = 1; s <= states; ++s) {
        print "reset"
        print solver
        print "option temp=" state_temperature[s]
        for (d = 1; d <= devices; ++d) {
            for (t = 1; t <= 4; ++t) print "alter V" letter[t] "_" name[d] " dc=" voltage[s, terminal[d, t]]
            drain = voltage[s, terminal[d, 1]]; gate = voltage[s, terminal[d, 2]]; source = voltage[s, terminal[d, 3]]
            if (polarity[d] == "n") drive = gate - (drain < source ? drain : source)
            else drive = (drain > source ? drain : source) - gate
            off = drive < state_supply[s] / 2
            printf "%s\t%s\t%s\t%s\t%d\t%s\t%s\t%s\t%s\n", state_supply[s], state_temperature[s], state_name[s], name[d],
                off, drain, gate, source, voltage[s, terminal[d, 4]] > bias
        }
        print "op"
        for (d = 1; d <= devices; ++d)
            print "echo \"PROBE_DEVICE " state_supply[s] " " state_temperature[s] " " state_name[s] " " name[d] \
                " $&i(VD_" name[d] ") $&i(VG_" name[d] ") $&i(VS_" name[d] ") $&i(VB_" name[d] ")\""
        print "destroy all"
    }
    print "quit"
    print ".endc"
    print ".end"
}
