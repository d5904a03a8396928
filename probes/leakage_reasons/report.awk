# Measured reasons section

function fail(message) {
    print "report.awk: " message > "/dev/stderr"
    failed = 1
    exit 1
}

function percent(fraction) {
    return sprintf("%+.1f", 100 * fraction)
}

function plain_percent(fraction) {
    return sprintf("%.1f", 100 * fraction)
}

function fact(kind, key) {
    if (!((kind, key) in facts)) fail("no fact " kind " " key)
    return facts[kind, key]
}

function optional(kind, key) {
    return ((kind, key) in facts) ? facts[kind, key] : ""
}

# Median signed and worst state of one probe, cell and corner
function entry(probe, cell, corner,    key, text) {
    key = probe SUBSEP cell SUBSEP corner
    if (!(key in solved_count)) fail("no result for " probe " " cell " " corner)
    if (solved_count[key] == 0) return aborted[key] ? "stopped by BSIM4" : "no state solved"
    text = percent(median_signed[key]) " / " percent(worst_error[key])
    if (unsolved[key] > 0) text = text " (" unsolved[key] " unsolved)"
    if (aborted[key] > 0) text = text " (" aborted[key] " stopped by BSIM4)"
    return text
}

# One value set on every card of every file of a device, or the values found
function card_setting(device, name,    key, count, i, part, values, found, total, setting, text) {
    found = ""
    for (key in facts) {
        split(key, part, SUBSEP)
        if (part[1] != "cards" || index(part[2], "sky130_fd_pr__" device "__") != 1) continue
        split(facts[key], values, "\t")
        total = values[1]
        count = split(values[2], setting, ",")
        for (i = 1; i <= count; ++i) {
            if (index(setting[i], name "=") != 1) continue
            text = setting[i]
            sub(/ on [0-9]+$/, "", text)
            sub(/^[^=]*=/, "", text)
            if (found == "") found = text
            else if (index("," found ",", "," text ",") == 0) found = found ", " text
        }
    }
    if (found == "") fail("no " name " on the " device " cards")
    return name "=" found
}

# Up to three distinct messages of a probe, quoted, and how many more there were
function messages(kind, probe,    count, part, text, i) {
    count = split(optional(kind, probe), part, ";")
    text = ""
    for (i = 1; i <= count && i <= 3; ++i)
        text = text (i == 1 ? "" : i == count ? " and " : ", ") "`" part[i] "`"
    if (count > 3) text = text " and " count - 3 " more"
    return text
}

# Words joined by commas and a last "and"
function word_list(text,    count, part, i, joined) {
    count = split(text, part, ",")
    joined = ""
    for (i = 1; i <= count; ++i) joined = joined (i == 1 ? "" : i == count ? " and " : ", ") part[i]
    return joined
}

# Find whether a probe brings a cell within 10% at every probed corner where the baseline missed: 1 when it
# does, 2 when it does over the solved states but leaves some unsolved, else 0
function closes(probe, cell,    c, missed, key, left) {
    missed = 0; left = 0
    for (c = 1; c <= corner_count; ++c) {
        if (median_absolute["baseline", cell, corner_list[c]] > 0.10) missed = 1
        key = probe SUBSEP cell SUBSEP corner_list[c]
        if (solved_count[key] == 0 || median_absolute[key] > 0.10 || aborted[key] > 0) return 0
        left += unsolved[key]
    }
    return missed ? (left ? 2 : 1) : 0
}

# List the unsolved states of a probe and cell at the probed corners
function unsolved_text(probe, cell,    c, key, text) {
    text = ""
    for (c = 1; c <= corner_count; ++c) {
        key = probe SUBSEP cell SUBSEP corner_list[c]
        if (unsolved[key] > 0)
            text = text (text == "" ? "" : ", ") unsolved[key] (unsolved[key] == 1 ? " state" : " states") " unsolved at " \
                corner_list[c]
    }
    return text
}

BEGIN {
    FS = "\t"
    corner_count = split(corners, corner_list, " ")
    cell_count = split(cells, cell_list, " ")
    probe_count = split("baseline devices plain cdl_lod gate gate_pfet tnom25 tnom27 lintwint_legacy lintwint_zero " \
                        "hs hsa layout_lod_all", probe_list, " ")
}

FILENAME == ARGV[1] && $1 == "outlier" {
    outlier[++outliers] = $2 "\t" $3 "\t" $4 "\t" $5
    next
}

FILENAME == ARGV[1] {
    value = $3
    for (i = 4; i <= NF; ++i) value = value "\t" $i
    facts[$1, $2] = value
    next
}

{
    if (NF != 10) fail("summary line " FNR " is garbled")
    key = $1 SUBSEP $2 SUBSEP $3
    solved_count[key] = $4
    median_signed[key] = $5
    median_absolute[key] = $6
    worst_error[key] = $8
    unsolved[key] = $9
    aborted[key] = $10
    if ($1 == "baseline_all") shipped[$3] = 1
}

END {
    if (failed) exit 1
    split(fact("cdl_lod", cell_list[1]), twin_values, " ")
    label["baseline"] = "baseline: omber's kit deck on the Magic extraction"
    label["devices"] = "1. off devices alone at their bias, summed"
    label["plain"] = "2. the kit's plain netlist"
    label["cdl_lod"] = "3. " fact("cdl_lod", cell_list[1]) " (um) on every device"
    label["gate"] = "4. igcmod=1, igbmod=1 on every card"
    label["gate_pfet"] = "4. igcmod=1, igbmod=1 on the pfet_01v8_hvt cards"
    label["tnom25"] = "5. tnom 25 C"
    label["tnom27"] = "5. tnom 27 C"
    label["lintwint_legacy"] = "6. lint and wint of the legacy card"
    label["lintwint_zero"] = "6. lint and wint 0"
    label["hs"] = "7. ngbehavior=hs"
    label["hsa"] = "ngbehavior=hsa"
    label["layout_lod_all"] = "sa and sb measured on the layout"
    name["gate"] = "the gate current models on every card"
    name["gate_pfet"] = "the gate current models on the pfet_01v8_hvt cards"
    name["plain"] = "the plain netlist"
    name["cdl_lod"] = "the hdll twin's sa, sb and sd"
    name["tnom25"] = "tnom at 25 C"
    name["tnom27"] = "tnom at 27 C"
    name["lintwint_legacy"] = "the legacy lint and wint"
    name["lintwint_zero"] = "lint and wint at 0"
    name["hs"] = "ngbehavior=hs"
    name["hsa"] = "ngbehavior=hsa"
    name["layout_lod_all"] = "sa and sb measured on the layout"
    name["baseline"] = "the baseline"
    name["devices"] = "probe 1"

    print "## Measured reasons"
    print ""
    print "`make reasons` generated this section with the probe driver probes/leakage_reasons/run at commit " \
        fact("commit", "-") ". It made " fact("runs", "-") " ngspice runs, at most " fact("jobs", "-") " at once " \
        "and one thread each, which took " fact("ngspice", "-") " s of ngspice time and " fact("wall", "-") " s in " \
        "all" (fact("kept", "-") > 0 ? ", with " fact("kept", "-") " runs kept from an earlier invocation" : "") \
        ". Each probe changes one thing against the baseline and runs the same states at the same " \
        "corners. The baseline is omber's own kit deck (`omber deck kit`, leakage corner `tt_leak` at tt and `leak` at " \
        "ss and ff) with its netlist include swapped to a fresh Magic C-only extraction made by " \
        "extract/magic_extract.tcl. Only the supply blocks of the probed corners are kept, and the whole decks, run at " \
        "all 16 shipped corners, gave the same value to 1e-5 in every probed state. An error is ours less the kit's, over the " \
        "kit's, with the power drawn from VPWR and VPB as omber counts it. Each entry gives the cell's median signed " \
        "error over its states, then its worst state's error, in percent."
    print ""

    # Results of every probe
    header = "| probe | cell |"
    rule = "|---|---|"
    for (c = 1; c <= corner_count; ++c) { header = header " " corner_list[c] " |"; rule = rule "---|" }
    print header
    print rule
    for (p = 1; p <= probe_count; ++p) {
        probe = probe_list[p]
        for (k = 1; k <= cell_count; ++k) {
            line = "| " (k == 1 ? label[probe] : "") " | " cell_list[k] " |"
            for (c = 1; c <= corner_count; ++c) line = line " " entry(probe, cell_list[k], corner_list[c]) " |"
            print line
        }
    }
    print ""

    # Probes 1 and 2
    split(fact("device_off", "large"), off_large, "\t")
    split(fact("device_all", "large"), all_large, "\t")
    split(fact("device_off", "small"), off_small, "\t")
    split(fact("device_all", "small"), all_small, "\t")
    print "Probe 1 runs every device alone, its four terminals held at the cell's node voltages in that state. A " \
        "device is off when its gate is less than half the supply past its source, and its power is the sum of " \
        "voltage times current over its terminals. In the states that draw 1 pW or more, the off devices came to " \
        sprintf("%.3f to %.3f", off_large[1], off_large[2]) " times the cell's own figure and all devices to " \
        sprintf("%.3f to %.3f", all_large[1], all_large[2]) " times. In the states below 1 pW they came to " \
        sprintf("%.3f to %.3f", off_small[1], off_small[2]) " and " sprintf("%.3f to %.3f", all_small[1], all_small[2]) \
        " times."
    print ""
    devices_text = ""
    areas_text = ""
    same = 1
    for (k = 1; k <= cell_count; ++k) {
        split(fact("devices", cell_list[k]), part, "\t")
        if (part[1] != part[2] || part[3] != 0) same = 0
        devices_text = devices_text (k > 1 ? "," : "") part[2]
        areas_text = areas_text (k > 1 ? "," : "") sprintf("%.2f", part[4])
    }
    if (same)
        print "In probe 2 the kit's netlist and the extraction hold the same devices (" word_list(devices_text) \
            " in the order of the table), with equal models, sizes and connections. Only the extraction carries ad, " \
            "as, pd and ps, with ad and as summing to " word_list(areas_text) " um2."
    else
        print "In probe 2 the device lists of the kit's netlist and the extraction differ (" devices_text " devices)."
    print ""

    # Probes 3 to 7
    twins_same = 1
    for (k = 2; k <= cell_count; ++k) if (fact("cdl_lod", cell_list[k]) != fact("cdl_lod", cell_list[1])) twins_same = 0
    if (!twins_same) fail("the hdll twins carry different sa, sb and sd, which the label of probe 3 does not allow")
    print "The hdll CDL gives every device of all six twins " fact("cdl_lod", cell_list[1]) " (um), and probe 3 " \
        "puts those values on every device of the hd extraction. BSIM4 uses sd only for devices of more than one " \
        "finger."
    print ""
    print "The nfet_01v8 cards of both leakage corners set " card_setting("nfet_01v8", "igcmod") ", " \
        card_setting("nfet_01v8", "igbmod") ", " card_setting("nfet_01v8", "nigc") ", " \
        card_setting("nfet_01v8", "nigbinv") " and " card_setting("nfet_01v8", "nigbacc") ", and the pfet_01v8_hvt " \
        "cards " card_setting("pfet_01v8_hvt", "igcmod") ", " card_setting("pfet_01v8_hvt", "igbmod") ", " \
        card_setting("pfet_01v8_hvt", "nigc") ", " card_setting("pfet_01v8_hvt", "nigbinv") " and " \
        card_setting("pfet_01v8_hvt", "nigbacc") "." \
        (optional("fatal", "gate") == "" ? "" : " With the gate current models on every card, BSIM4 stopped every op " \
        "with " messages("fatal", "gate") ".") \
        sprintf(" With them on the pfet_01v8_hvt cards only, the largest input source current was %.2e A, which the " \
        "table leaves out because it counts VPWR and VPB only.", fact("gate_input", "-"))
    print ""
    print "Every card sets " card_setting("nfet_01v8", "tnom") " (C), and ngspice's tnom option does not reach a " \
        "card that sets its own, so probe 5 edits the cards."
    print ""
    print "The tt_leak cards carry the same lint and wint as the legacy tt cards, so at tt the legacy probe repeats " \
        "the baseline. At ss and ff it takes them from the legacy ss and ff cards of the same bin" \
        (optional("fatal", "lintwint_legacy") == "" ? "." : ", and BSIM4 stopped some ops with " \
        messages("fatal", "lintwint_legacy") ".") \
        (optional("fatal", "lintwint_zero") == "" ? "" : " With lint and wint at 0, BSIM4 stopped ops with " \
        messages("fatal", "lintwint_zero") ".")
    print ""
    print "In probe 7 the ngspice log reads `" fact("behaviour", "hs") "`, and the deck's echo of the variable " \
        "printed `" fact("behaviour_note", "hs") "`. With hsa the log reads `" fact("behaviour", "hsa") "`. The hs " \
        "and hsa runs took " fact("seconds", "hs") " and " fact("seconds", "hsa") " s of ngspice time, where the " \
        "baseline took " fact("seconds", "baseline") " s."
    print ""
    warned = ""
    for (p = 1; p <= probe_count; ++p)
        if (optional("warnings", probe_list[p]) != "")
            warned = warned (warned == "" ? "" : " ") "With " name[probe_list[p]] ", ngspice warned " \
                messages("warnings", probe_list[p]) "."
    print (warned == "" ? "ngspice gave no warning in any probe run." : warned)
    print ""
    if (outliers) {
        print "At the probed corners, the baseline lies more than 10 times below the kit in these states only."
        print ""
        print "| cell | corner | state | kit (W) | kit over baseline | kit over layout sa and sb |"
        print "|---|---|---|---|---|---|"
        for (i = 1; i <= outliers; ++i) {
            split(outlier[i], part, "\t")
            split(part[1], where, " ")
            printf "| %s | %s | %s | %.4g | %s | %s |\n", where[1], where[2], where[3], part[2], part[3], part[4]
        }
        print ""
    }

    # Probes that close a gap
    closing = ""
    for (p = 1; p <= probe_count; ++p) {
        probe = probe_list[p]
        if (probe == "baseline" || probe == "devices") continue
        closed = ""; partly = ""
        for (k = 1; k <= cell_count; ++k) {
            if (closes(probe, cell_list[k]) == 1) closed = closed (closed == "" ? "" : ",") cell_list[k]
            if (closes(probe, cell_list[k]) == 2)
                partly = partly (partly == "" ? "" : ", ") cell_list[k] " (" unsolved_text(probe, cell_list[k]) ")"
        }
        if (closed != "") closing = closing (closing == "" ? "" : " ") "With " name[probe] ", the median absolute " \
            "error of " word_list(closed) " is within 10% at all five corners, where the baseline missed it at one " \
            "or more."
        if (partly != "") closing = closing " With " name[probe] ", the median absolute error is within 10% over " \
            "the solved states of " partly "."
    }
    print (closing == "" ? "No probe brings a cell's median absolute error within 10% at all five corners where the " \
        "baseline missed it." : closing)
    print ""

    # The layout's sa and sb at every shipped corner
    print "### sa and sb measured on the layout, at every shipped corner"
    print ""
    split(fact("layout_lod", "-"), lod_range, "\t")
    printf "The cards carry BSIM4's length-of-diffusion stress parameters (saref, sbref, ku0, kvth0 and others), " \
        "which act only where a device has sa and sb, and neither the kit's hd netlist nor the Magic extraction gives " \
        "any. The driver measures them on each device's own layout. Along the channel, it follows the .mag " \
        "rectangles of diffusion and gate to the end of the active strip on either side, through any gates in " \
        "between, and where the strip is ragged it takes BSIM4's average of 1 / (sa + L/2) over the width. The " \
        "values run from %.2f to %.2f um, where the hdll CDL's 0.265 um fits only a device at the end of its strip. " \
        "The table gives the median absolute error over a cell's states, and over every state of the corner, before " \
        "and after.\n", lod_range[1], lod_range[2]
    print ""
    header = "| corner |"
    rule = "|---|"
    for (k = 1; k <= cell_count; ++k) { header = header " " cell_list[k] " |"; rule = rule "---|" }
    print header " all states |"
    print rule "---|"
    count = 0
    for (corner in shipped) sorted[++count] = corner
    for (i = 2; i <= count; ++i) {
        held = sorted[i]
        for (j = i - 1; j >= 1 && sorted[j] > held; --j) sorted[j + 1] = sorted[j]
        sorted[j + 1] = held
    }
    within_before = 0; within_after = 0; total = 0; missed = ""
    for (i = 1; i <= count; ++i) {
        corner = sorted[i]
        line = "| " corner " |"
        for (k = 1; k <= cell_count; ++k) {
            before_key = "baseline_all" SUBSEP cell_list[k] SUBSEP corner
            after_key = "layout_lod_all" SUBSEP cell_list[k] SUBSEP corner
            line = line " " plain_percent(median_absolute[before_key]) " to " plain_percent(median_absolute[after_key])
            if (unsolved[before_key] + unsolved[after_key] > 0)
                line = line " (" unsolved[before_key] " and " unsolved[after_key] " unsolved)"
            line = line " |"
            ++total
            if (median_absolute[before_key] <= 0.10 && unsolved[before_key] == 0) ++within_before
            if (median_absolute[after_key] <= 0.10 && unsolved[after_key] == 0) ++within_after
            else missed = missed (missed == "" ? "" : ", ") cell_list[k] " at " corner " (" \
                (unsolved[after_key] > 0 ? unsolved[after_key] " unsolved" : plain_percent(median_absolute[after_key]) "%") ")"
        }
        split(fact("pooled", "baseline_all/" corner), before_pool, "\t")
        split(fact("pooled", "layout_lod_all/" corner), after_pool, "\t")
        print line " " plain_percent(before_pool[1]) " to " plain_percent(after_pool[1]) " |"
    }
    print ""
    print "Within the 10% bound are " within_before " of the " total " cell corners before and " within_after \
        " after." (missed == "" ? "" : " Still outside it after: " missed ".") \
        (closes("layout_lod_all", cell_list[1]) || within_after > within_before ? \
        " sa and sb measured on the layout are therefore a candidate fix in the method." : "")
    print ""

    # What the probes did not cover
    print "### Not probed"
    print ""
    print "- The hdll twins, the plain netlists beyond probe 2, and the combined library."
    print "- Shipped corners other than the five in the first table, except for the baseline and the layout's sa and sb."
    print "- The output-level check of omber's parser. The probes check that the source currents of each state balance."
    print "- sd, which BSIM4 uses only for devices of more than one finger (every device here has nf = 1), and well " \
        "proximity."
    print "- The gate current models with values that the nfet_01v8 cards do not carry."
    print "- The kit's own characterisation (another simulator, its netlists and options), which is not on this machine."
    print "- Local mismatch. Every run is the nominal device."
}

