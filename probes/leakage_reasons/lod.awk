# sa and sb measured on the layout

function fail(message) {
    print "lod.awk: " FILENAME ": " message > "/dev/stderr"
    failed = 1
    exit 1
}

function unquote(text) {
    gsub(/"/, "", text)
    return text
}

# Find the gate rectangle of a polarity that holds the point (x, y)
function gate_at(kind, x, y,    i) {
    for (i = 1; i <= rects; ++i)
        if (rect_kind[i] == kind && rect_gate[i] && rect_x1[i] <= x && x < rect_x2[i] && rect_y1[i] <= y && y < rect_y2[i])
            return i
    return 0
}

# Measure one slice of the width from the gate's two edges to the ends of its active strip, through any gates
# on the way, into near and far. The channel runs along x when along_x is set
function strip(kind, along_x, low, high, slice_low, slice_high,    grown, i, a1, a2, s1, s2) {
    start = low; end = high
    grown = 1
    while (grown) {
        grown = 0
        for (i = 1; i <= rects; ++i) {
            if (rect_kind[i] != kind) continue
            if (along_x) { a1 = rect_x1[i]; a2 = rect_x2[i]; s1 = rect_y1[i]; s2 = rect_y2[i] }
            else { a1 = rect_y1[i]; a2 = rect_y2[i]; s1 = rect_x1[i]; s2 = rect_x2[i] }
            if (s1 > slice_low || s2 < slice_high) continue
            if (a2 < start || a1 > end) continue
            if (a1 < start) { start = a1; grown = 1 }
            if (a2 > end) { end = a2; grown = 1 }
        }
    }
    near = low - start
    far = end - high
}

# Name the layers of gates and diffusion
BEGIN {
    if (table == "") fail("no table file given")
    gate_kind["scnmos"] = "n"; gate_kind["nmos"] = "n"; gate_kind["nshort"] = "n"; gate_kind["scnmoslvt"] = "n"
    gate_kind["scpmoshvt"] = "p"; gate_kind["pmos"] = "p"; gate_kind["pshort"] = "p"; gate_kind["pmoshvt"] = "p"
    diff_kind["ndiff"] = "n"; diff_kind["ndiffc"] = "n"; diff_kind["pdiff"] = "p"; diff_kind["pdiffc"] = "p"
}

# Read the layout rectangles of gates and diffusion
FILENAME == ARGV[1] && /^<< .* >>$/ { layer = $2; next }

FILENAME == ARGV[1] {
    if (!(layer in gate_kind) && !(layer in diff_kind)) next
    if ($1 != "rect" || NF != 5) fail("line " FNR ": only rectangles are read on " layer)
    ++rects
    rect_kind[rects] = (layer in gate_kind) ? gate_kind[layer] : diff_kind[layer]
    rect_gate[rects] = layer in gate_kind
    rect_x1[rects] = $2; rect_y1[rects] = $3; rect_x2[rects] = $4; rect_y2[rects] = $5
    next
}

# Measure each extracted device, found by the point inside its gate that the .ext gives
FILENAME == ARGV[2] && $1 == "device" {
    if (NF != 19 || $2 != "msubckt") fail("line " FNR ": device line not understood")
    model = $3
    kind = model ~ /nfet/ ? "n" : model ~ /pfet/ ? "p" : ""
    if (kind == "") fail("line " FNR ": model " model " is neither an nfet nor a pfet")
    length_units = $8; sub(/^l=/, "", length_units)
    width_units = $9; sub(/^w=/, "", width_units)
    gate = gate_at(kind, $4, $5)
    if (!gate) fail("line " FNR ": no gate rectangle at " $4 " " $5)
    x1 = rect_x1[gate]; x2 = rect_x2[gate]; y1 = rect_y1[gate]; y2 = rect_y2[gate]
    if (x2 - x1 == length_units && y2 - y1 == width_units) along_x = 1
    else if (y2 - y1 == length_units && x2 - x1 == width_units) along_x = 0
    else fail("line " FNR ": the gate at " $4 " " $5 " is not one rectangle of L by W")

    # Cut the width into slices at every active edge, then average 1 / (s + L/2) over them
    low = along_x ? x1 : y1; high = along_x ? x2 : y2
    width_low = along_x ? y1 : x1; width_high = along_x ? y2 : x2
    cuts = 0
    delete cut
    cut[++cuts] = width_low; cut[++cuts] = width_high
    for (i = 1; i <= rects; ++i) {
        if (rect_kind[i] != kind) continue
        for (edge = 1; edge <= 2; ++edge) {
            value = along_x ? (edge == 1 ? rect_y1[i] : rect_y2[i]) : (edge == 1 ? rect_x1[i] : rect_x2[i])
            if (value > width_low && value < width_high) cut[++cuts] = value
        }
    }
    for (i = 2; i <= cuts; ++i) {
        held = cut[i]
        for (j = i - 1; j >= 1 && cut[j] > held; --j) cut[j + 1] = cut[j]
        cut[j + 1] = held
    }
    inverse_a = 0; inverse_b = 0
    for (i = 1; i < cuts; ++i) {
        if (cut[i + 1] == cut[i]) continue
        strip(kind, along_x, low, high, cut[i], cut[i + 1])
        inverse_a += (cut[i + 1] - cut[i]) / (near + length_units / 2)
        inverse_b += (cut[i + 1] - cut[i]) / (far + length_units / 2)
    }
    ++devices
    device_model[devices] = model
    device_gate[devices] = unquote($11)
    first = unquote($14); second = unquote($17)
    device_pair[devices] = first < second ? first " " second : second " " first
    device_width[devices] = width_units
    device_length[devices] = length_units
    device_sa[devices] = width_units / inverse_a - length_units / 2
    device_sb[devices] = width_units / inverse_b - length_units / 2
    if (device_sa[devices] <= 0 || device_sb[devices] <= 0) fail("line " FNR ": the gate at " $4 " " $5 " has no diffusion on one side")
    next
}

FILENAME == ARGV[2] { next }

# Add sa and sb to each netlist device from an extracted device of the same model, gate, terminals and size.
# Parallel fingers on the same nets may take each other's values, which leaves every state's leakage unchanged
# because they share one bias
FILENAME == ARGV[3] && /^X/ {
    width = ""; length_um = ""
    for (i = 7; i <= NF; ++i) {
        if ($i ~ /^w=/) { width = substr($i, 3) }
        if ($i ~ /^l=/) { length_um = substr($i, 3) }
    }
    if (width == "" || length_um == "") fail("line " FNR ": device without w and l")
    pair = $2 < $4 ? $2 " " $4 : $4 " " $2
    match_index = 0
    for (i = 1; i <= devices; ++i) {
        if (used[i] || device_model[i] != $6 || device_gate[i] != $3 || device_pair[i] != pair) continue
        if (unit != "" && (device_width[i] * unit - width) ^ 2 > 1e-12) continue
        match_index = i
        break
    }
    if (!match_index) fail("line " FNR ": no extracted device matches " $1)
    used[match_index] = 1
    ratio = width / device_width[match_index]
    if (unit == "") unit = ratio
    if ((ratio - unit) ^ 2 > 1e-18 || (length_um / device_length[match_index] - unit) ^ 2 > 1e-18)
        fail("line " FNR ": " $1 " is not drawn at " unit " um a layout unit")
    sa = device_sa[match_index] * unit
    sb = device_sb[match_index] * unit
    printf "%s sa=%.4f sb=%.4f\n", $0, sa, sb
    printf "%s\t%s\t%s\t%s\t%s\t%.4f\t%.4f\n", $1, $6, $3, width, length_um, sa, sb > table
    ++matched
    next
}

FILENAME == ARGV[3] { print }

END {
    if (failed) exit 1
    if (!devices) fail("no devices in the extraction")
    if (matched != devices) fail("matched " matched " of " devices " extracted devices")
}

