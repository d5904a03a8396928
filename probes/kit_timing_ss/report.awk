# Report of the kit timing probe at ss

function fail(message) {
    print "report.awk: " FILENAME ": " message > "/dev/stderr"
    failed = 1
    exit 1
}

function number(text) {
    return text ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/
}

function need(key, what) {
    if (!(key in fact)) fail("no " what)
    return fact[key]
}

function positive(key, what,    value) {
    value = need(key, what)
    if (!number(value) || value <= 0) fail(what " is '" value "', not a positive number")
    return value + 0
}

function absolute(x) {
    return x < 0 ? -x : x
}

# Keep every line of facts by its kind and keys
BEGIN { FS = "\t" }

{
    if (NF < 2) fail("line " FNR " is garbled")
    kind = $1
}

kind == "made" { fact["made", "command"] = $2; fact["made", "commit"] = $3; next }
kind == "runs" {
    fact["runs"] = $2; fact["kept"] = $3; fact["jobs"] = $4; fact["ngspice_seconds"] = $5; fact["wall"] = $6
    next
}
kind == "ngspice" { fact["ngspice"] = $2; next }
kind == "arc" {
    fact["cell"] = $2; fact["related"] = $3; fact["output"] = $4; fact["slew"] = $5; fact["load"] = $6
    fact["netlist"] = $7
    next
}
kind == "device" {
    fact["device"] = $2; fact["width"] = $3; fact["length"] = $4; fact["bias"] = $5; fact["temperature"] = $6
    next
}
kind == "family" {
    if (NF != 3) fail("line " FNR " is garbled")
    if (!($2 in entry)) family_list[++family_count] = $2
    entry[$2] = $3
    next
}
kind == "file" {
    if (NF != 7) fail("line " FNR " is garbled")
    key = $2 SUBSEP $3 SUBSEP $4
    if (!(key in file_rows)) file_keys[++file_count] = key
    if ($5 == "model") { model_file[key] = $6; model_via[key] = $7 }
    else if ($5 == "parameters") parameter_files[key] = parameter_files[key] (parameter_files[key] == "" ? "" : ", ") $6
    else fail("line " FNR ": role '" $5 "'")
    file_rows[key] = 1
    next
}
kind == "drain" { if (NF != 4) fail("line " FNR " is garbled"); fact["drain", $2, $3] = $4; next }
kind == "header" {
    if (NF != 4) fail("line " FNR " is garbled")
    if (!($2 in corner_seen)) { corner_seen[$2] = 1; corner_list[++corner_count] = $2 }
    fact["header", $2, $3] = $4
    next
}
kind == "ramp" { if (NF != 4) fail("line " FNR " is garbled"); fact["ramp", $2, $3] = $4; next }
kind == "delay" {
    if (NF != 5) fail("line " FNR " is garbled")
    if (("delay", $2, $3, $4) in fact) fail("line " FNR ": the " $4 " delay of " $2 " at " $3 " is there twice")
    fact["delay", $2, $3, $4] = $5
    next
}
kind == "warning" { warnings[++warning_count] = "`" $3 "` (" $2 ")"; next }
{ fail("line " FNR ": unknown kind '" kind "'") }

# Write the report
END {
    if (failed) exit 1
    if (!family_count) fail("no model families")
    for (i = 1; i <= corner_count; ++i) {
        if (corner_list[i] ~ /^ss_/) ss = corner_list[i]
        if (corner_list[i] ~ /^tt_/) tt = corner_list[i]
    }
    if (corner_count != 2 || ss == "" || tt == "") fail("the corners must be one ss and one tt corner")
    cell = need("cell", "arc"); related = need("related", "arc"); output = need("output", "arc")
    slew = positive("slew", "the slew"); load = positive("load", "the load")
    device = need("device", "device")

    print "# Timing against the kit at ss, measured reasons"
    print ""
    printf "Made by `%s` at commit %s with the probe driver probes/kit_timing_ss/run, which `make study` also " \
        "runs. It made %d ngspice runs (%s), at most %d at once and one thread each, " \
        "which took %d s of ngspice time and %d s in all, on %s.\n", need("made" SUBSEP "command", "command"), need("made" SUBSEP "commit", "commit"), positive("runs", "the run count"), \
        fact["kept"] == 0 ? "none kept from an earlier invocation" : fact["kept"] " of them kept from an earlier invocation", \
        positive("jobs", "the job count"), need("ngspice_seconds", "ngspice time"), need("wall", "wall time"), \
        need("ngspice", "the ngspice version")
    print "A run is kept from an earlier invocation only where its deck, the ngspice version, the cell netlist of a " \
        "delay run and every model and parameter file listed below are unchanged."
    print ""
    if (!("combined" in entry) || !("legacy" in entry)) fail("the families must be combined and legacy")
    print "The kit ships two model families for sky130 devices. The combined library (" entry["combined"] \
        "), which omber's timing and signoff simulate, holds continuous models whose sections shift their " \
        "parameters. The legacy library (" entry["legacy"] ") includes one corner file a section, which in turn " \
        "includes the binned model cards of each device. The probe runs one " device " alone and the " related " to " output " arc of " cell \
        " on the ss and tt sections of each family, and sets the ss/tt delay ratio of each beside the kit's own " \
        "tables. Every deck loads its family with `.lib FILE SECTION` and is run by ngspice with `-n`, so no init " \
        "file is read, as in omber's own runs."
    print ""

    # Model files
    print "## Model files"
    print ""
    print "Each file below was found by following the includes of the section: the file that defines the " \
        "device's subcircuit, and every file that assigns a parameter named for the device."
    print ""
    print "| family | section | device | model file | included by | parameter files |"
    print "|---|---|---|---|---|---|"
    for (i = 1; i <= file_count; ++i) {
        split(file_keys[i], part, SUBSEP)
        if (!(part[1] in entry)) fail("no library of family " part[1])
        if (!(file_keys[i] in model_file)) fail("no model file of " part[3] " in " part[1] " " part[2])
        printf "| %s | %s | %s | %s | %s | %s |\n", part[1], part[2], part[3],
            model_file[file_keys[i]], model_via[file_keys[i]], parameter_files[file_keys[i]] == "" ? "none" : \
            parameter_files[file_keys[i]]
    }
    for (f = 1; f <= family_count; ++f)
        for (s = 1; s <= 2; ++s)
            if (!((family_list[f], s == 1 ? "tt" : "ss", device) in model_file))
                fail("no model file of " device " in " family_list[f] " " (s == 1 ? "tt" : "ss"))
    print ""

    # Single device
    print "## Single device"
    print ""
    printf "One %s, W %s um and L %s um, source and bulk at 0 V, runs one operating point at Vgs = Vds = %s V " \
        "and %s C on each family and section. The drain current is:\n", device, need("width", "width"),
        need("length", "length"), need("bias", "bias"), need("temperature", "temperature")
    print ""
    print "| family | ss (uA) | tt (uA) | ss/tt |"
    print "|---|---|---|---|"
    for (f = 1; f <= family_count; ++f) {
        name = family_list[f]
        current_ss = positive("drain" SUBSEP name SUBSEP "ss", "drain current of " name " ss")
        current_tt = positive("drain" SUBSEP name SUBSEP "tt", "drain current of " name " tt")
        printf "| %s | %.1f | %.1f | %.3f |\n", name, 1e6 * current_ss, 1e6 * current_tt, current_ss / current_tt
    }
    print ""
    if (("drain", "combined", "ss") in fact && ("drain", "legacy", "ss") in fact) {
        change = fact["drain", "combined", "ss"] / fact["drain", "legacy", "ss"] - 1
        printf "At ss the combined library's drain current is %.1f%% %s the legacy corner's.\n",
            100 * absolute(change), (change >= 0 ? "above" : "below")
        print ""
    }

    # Delay ratio
    print "## Delay ratio"
    print ""
    printf "%s of %s drives %s with the other inputs holding the arc (A2 high, B1 low), on the kit's plain " \
        "netlist %s, with %.1f fF on %s. The input is a straight ramp whose full swing is the table's slew of " \
        "%.0f ps times the slew derate, over the fraction of the swing between the slew thresholds, and it starts " \
        "at 100 ps from the DC operating point. Each edge is one transient with a step of 0.1 ps to 1 ns, and its " \
        "delay runs from the input's to the output's delay threshold. An edge counts only where the output ends " \
        "within 1%% of the supply of its rail. The thresholds, derate, supply and temperature come from each " \
        "corner's Liberty header:\n", related, cell, output, need("netlist", "netlist"), 1e15 * load, output, 1e12 * slew
    print ""
    print "| corner | supply (V) | temperature (C) | delay thresholds (%) | slew thresholds (%) | slew derate | ramp, rising input (ps) | ramp, falling input (ps) |"
    print "|---|---|---|---|---|---|---|---|"
    for (c = 1; c <= 2; ++c) {
        corner = c == 1 ? tt : ss
        printf "| %s | %s | %s | %s | %s | %s | %.2f | %.2f |\n", corner, header(corner, "nom_voltage"),
            header(corner, "nom_temperature"), pair(corner, "input_threshold_pct_rise", "output_threshold_pct_fall") \
            " (A1 rising), " pair(corner, "input_threshold_pct_fall", "output_threshold_pct_rise") " (A1 falling)",
            pair(corner, "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise") " rising, " \
            pair(corner, "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall") " falling",
            header(corner, "slew_derate_from_library"),
            1e12 * positive("ramp" SUBSEP corner SUBSEP "rise_ramp", "rising ramp at " corner),
            1e12 * positive("ramp" SUBSEP corner SUBSEP "fall_ramp", "falling ramp at " corner)
    }
    print ""
    printf "The kit's values are the entries of cell_fall and cell_rise in the timing group of pin %s with " \
        "related_pin %s of %s, in each corner's Liberty file, at index_1 %.0f ps and index_2 %.1f fF. Both are " \
        "grid points of the kit's tables, so no value is interpolated. The fall edge is %s falling as %s rises.\n",
        output, related, cell, 1e12 * slew, 1e15 * load, output, related
    print ""
    printf "| source | %s edge | %s (ps) | %s (ps) | ss/tt |\n", output, tt, ss
    print "|---|---|---|---|---|"
    source_list[1] = "kit"
    for (f = 1; f <= family_count; ++f) source_list[f + 1] = family_list[f]
    for (i = 1; i <= family_count + 1; ++i)
        for (e = 1; e <= 2; ++e) {
            edge = e == 1 ? "fall" : "rise"
            slow = positive("delay" SUBSEP source_list[i] SUBSEP ss SUBSEP edge, source_list[i] " " edge " delay at " ss)
            typical = positive("delay" SUBSEP source_list[i] SUBSEP tt SUBSEP edge,
                source_list[i] " " edge " delay at " tt)
            ratio[source_list[i], edge] = slow / typical
            printf "| %s | %s | %.2f | %.2f | %.2f |\n", source_list[i] == "kit" ? "kit tables" : source_list[i],
                edge, 1e12 * typical, 1e12 * slow, slow / typical
        }
    print ""

    # Nearest family to the kit's ratio on each edge
    for (e = 1; e <= 2; ++e) {
        edge = e == 1 ? "fall" : "rise"
        nearest = ""
        text = ""
        for (f = 1; f <= family_count; ++f) {
            distance = absolute(ratio[family_list[f], edge] - ratio["kit", edge])
            if (nearest == "" || distance < best) { nearest = family_list[f]; best = distance }
            else if (distance == best) nearest = nearest " and " family_list[f]
            text = text (f == 1 ? "" : (f == family_count ? " and " : ", ")) sprintf("the %s ratio %.2f lies %.2f from it", \
                family_list[f], ratio[family_list[f], edge], distance)
        }
        printf "On the %s edge the kit's ratio is %.2f, %s, so the %s family lies nearest.\n", edge,
            ratio["kit", edge], text, nearest
        print ""
    }

    # What the probe leaves out
    print "## Scope"
    print ""
    print "The probe runs one device at one bias and one arc at one table point. It does not run omber's " \
        "timing flow, so the gap of a written Liberty is not measured here, and the other cells, arcs, table " \
        "points and ss corners are not probed."
    if (warning_count) {
        printf "ngspice warned %s", warnings[1]
        for (i = 2; i <= warning_count; ++i) printf "%s%s", i == warning_count ? " and " : ", ", warnings[i]
        print "."
    } else print "ngspice printed no warning in any run."
}

function header(corner, name) {
    return need("header" SUBSEP corner SUBSEP name, name " of " corner)
}

function pair(corner, first, second) {
    return header(corner, first) "/" header(corner, second)
}
