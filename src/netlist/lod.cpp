// Length of diffusion measured on a cell's layout
#include "netlist/lod.hpp"

#include <algorithm>
#include <cmath>
#include <map>

#include "common/error.hpp"
#include "common/text.hpp"

namespace omber::netlist {

namespace {

// Layers of the sky130 cell layouts that carry transistor gates and source and drain diffusion
const std::map<std::string, char>& gate_layers()
{
    static const std::map<std::string, char> layers = {
        {"scnmos", 'n'}, {"nmos", 'n'}, {"nshort", 'n'}, {"scnmoslvt", 'n'},
        {"scpmoshvt", 'p'}, {"pmos", 'p'}, {"pshort", 'p'}, {"pmoshvt", 'p'},
    };
    return layers;
}

const std::map<std::string, char>& diffusion_layers()
{
    static const std::map<std::string, char> layers = {
        {"ndiff", 'n'}, {"ndiffc", 'n'}, {"pdiff", 'p'}, {"pdiffc", 'p'}};
    return layers;
}

long parse_long(const std::string& text, const std::string& where)
{
    char* end = nullptr;
    const long value = std::strtol(text.c_str(), &end, 10);
    if (text.empty() || *end != '\0') throw Error(where + ": '" + text + "' is not a whole number");
    return value;
}

std::string unquote(std::string text)
{
    text.erase(std::remove(text.begin(), text.end(), '"'), text.end());
    return text;
}

// Extent of the active strip along the channel over one slice of the width, grown from the gate through every
// rectangle of the same polarity that spans the slice and touches the strip
std::pair<long, long> strip_extent(const std::vector<LayoutRect>& rects, char polarity, bool along_x, long low,
                                   long high, long slice_low, long slice_high)
{
    long start = low, end = high;
    bool grown = true;
    while (grown) {
        grown = false;
        for (const auto& rect : rects) {
            if (rect.polarity != polarity) continue;
            const long a1 = along_x ? rect.x1 : rect.y1, a2 = along_x ? rect.x2 : rect.y2;
            const long s1 = along_x ? rect.y1 : rect.x1, s2 = along_x ? rect.y2 : rect.x2;
            if (s1 > slice_low || s2 < slice_high) continue;
            if (a2 < start || a1 > end) continue;
            if (a1 < start) {
                start = a1;
                grown = true;
            }
            if (a2 > end) {
                end = a2;
                grown = true;
            }
        }
    }
    return {start, end};
}

}  // namespace

std::vector<LayoutRect> read_layout_rects(const std::string& text, const std::string& source)
{
    std::vector<LayoutRect> rects;
    std::string layer;
    int number = 0;
    for (const std::string& raw : split_lines(text)) {
        ++number;
        const std::string line = trim(raw);
        if (starts_with(line, "<< ")) {
            const auto fields = split_whitespace(line);
            if (fields.size() != 3 || fields[2] != ">>") throw Error(source + ":" + std::to_string(number) + ": garbled layer line");
            layer = fields[1];
            continue;
        }
        const auto gate = gate_layers().find(layer);
        const auto diffusion = diffusion_layers().find(layer);
        if (gate == gate_layers().end() && diffusion == diffusion_layers().end()) continue;
        const std::string where = source + ":" + std::to_string(number);
        const auto fields = split_whitespace(line);
        if (fields.size() != 5 || fields[0] != "rect") throw Error(where + ": only rectangles are read on " + layer);
        LayoutRect rect;
        rect.gate = gate != gate_layers().end();
        rect.polarity = rect.gate ? gate->second : diffusion->second;
        rect.x1 = parse_long(fields[1], where);
        rect.y1 = parse_long(fields[2], where);
        rect.x2 = parse_long(fields[3], where);
        rect.y2 = parse_long(fields[4], where);
        if (rect.x2 <= rect.x1 || rect.y2 <= rect.y1) throw Error(where + ": empty rectangle");
        rects.push_back(rect);
    }
    if (std::none_of(rects.begin(), rects.end(), [](const LayoutRect& r) { return r.gate; }))
        throw Error(source + ": no transistor gate in the layout");
    return rects;
}

std::vector<ExtractedDevice> read_ext_devices(const std::string& text, const std::string& source)
{
    std::vector<ExtractedDevice> devices;
    int number = 0;
    for (const std::string& raw : split_lines(text)) {
        ++number;
        const auto fields = split_whitespace(raw);
        if (fields.empty() || fields[0] != "device") continue;
        const std::string where = source + ":" + std::to_string(number);
        if (fields.size() != 19 || fields[1] != "msubckt" || !starts_with(fields[7], "l=") || !starts_with(fields[8], "w="))
            throw Error(where + ": device line not understood: " + trim(raw));
        ExtractedDevice device;
        device.model = fields[2];
        device.x = parse_long(fields[3], where);
        device.y = parse_long(fields[4], where);
        device.length = parse_long(fields[7].substr(2), where);
        device.width = parse_long(fields[8].substr(2), where);
        device.gate = unquote(fields[10]);
        device.first = unquote(fields[13]);
        device.second = unquote(fields[16]);
        device.line = number;
        if (device.length <= 0 || device.width <= 0) throw Error(where + ": device size not positive");
        devices.push_back(device);
    }
    if (devices.empty()) throw Error(source + ": no device in the extraction");
    return devices;
}

DiffusionLength measure_diffusion(const std::vector<LayoutRect>& rects, const ExtractedDevice& device,
                                  const std::string& where)
{
    const char polarity = device.model.find("pfet") != std::string::npos   ? 'p'
                          : device.model.find("nfet") != std::string::npos ? 'n'
                                                                           : 0;
    if (!polarity) throw Error(where + ": model " + device.model + " is neither an nfet nor a pfet");

    // Find the gate rectangle that holds the device's point
    const auto gate = std::find_if(rects.begin(), rects.end(), [&](const LayoutRect& r) {
        return r.gate && r.polarity == polarity && r.x1 <= device.x && device.x < r.x2 && r.y1 <= device.y &&
               device.y < r.y2;
    });
    if (gate == rects.end())
        throw Error(where + ": no gate rectangle at " + std::to_string(device.x) + " " + std::to_string(device.y));
    const bool fits_x = gate->x2 - gate->x1 == device.length && gate->y2 - gate->y1 == device.width;
    const bool fits_y = gate->y2 - gate->y1 == device.length && gate->x2 - gate->x1 == device.width;
    if (!fits_x && !fits_y)
        throw Error(where + ": the gate at " + std::to_string(device.x) + " " + std::to_string(device.y) +
                    " is not one rectangle of L by W");

    // A square gate leaves the direction open, so take it from the side where the diffusion touches the gate
    bool along_x = fits_x;
    if (fits_x && fits_y) {
        const auto touches = [&](bool x_sides) {
            return std::any_of(rects.begin(), rects.end(), [&](const LayoutRect& r) {
                if (r.gate || r.polarity != polarity) return false;
                if (x_sides) return (r.x2 == gate->x1 || r.x1 == gate->x2) && r.y1 < gate->y2 && r.y2 > gate->y1;
                return (r.y2 == gate->y1 || r.y1 == gate->y2) && r.x1 < gate->x2 && r.x2 > gate->x1;
            });
        };
        const bool on_x = touches(true), on_y = touches(false);
        if (on_x == on_y)
            throw Error(where + ": the square gate at " + std::to_string(device.x) + " " + std::to_string(device.y) +
                        " has diffusion on " + (on_x ? "every side" : "no side"));
        along_x = on_x;
    }

    // Cut the width into slices at every active edge, then average 1 / (s + L/2) over them
    const long low = along_x ? gate->x1 : gate->y1, high = along_x ? gate->x2 : gate->y2;
    const long width_low = along_x ? gate->y1 : gate->x1, width_high = along_x ? gate->y2 : gate->x2;
    std::vector<long> cuts = {width_low, width_high};
    for (const auto& rect : rects) {
        if (rect.polarity != polarity) continue;
        for (const long edge : {along_x ? rect.y1 : rect.x1, along_x ? rect.y2 : rect.x2})
            if (edge > width_low && edge < width_high) cuts.push_back(edge);
    }
    std::sort(cuts.begin(), cuts.end());
    cuts.erase(std::unique(cuts.begin(), cuts.end()), cuts.end());
    const double half_length = device.length / 2.0;
    double inverse_a = 0, inverse_b = 0;
    for (size_t i = 0; i + 1 < cuts.size(); ++i) {
        const auto [start, end] = strip_extent(rects, polarity, along_x, low, high, cuts[i], cuts[i + 1]);
        inverse_a += (cuts[i + 1] - cuts[i]) / (low - start + half_length);
        inverse_b += (cuts[i + 1] - cuts[i]) / (end - high + half_length);
    }
    const DiffusionLength lengths{device.width / inverse_a - half_length, device.width / inverse_b - half_length};
    if (!(lengths.sa > 0) || !(lengths.sb > 0))
        throw Error(where + ": the gate at " + std::to_string(device.x) + " " + std::to_string(device.y) +
                    " has no diffusion on one side");
    return lengths;
}

void add_diffusion_lengths(Subckt& subckt, const std::vector<LayoutRect>& rects,
                           const std::vector<ExtractedDevice>& devices, const std::string& where)
{
    // Size of one layout unit in microns, taken from the first device and held for every other
    double unit = 0;
    std::vector<bool> used(devices.size(), false);
    for (auto& device : subckt.devices) {
        const auto pair = std::minmax(device.nodes[0], device.nodes[2]);
        size_t found = devices.size();
        for (size_t i = 0; i < devices.size(); ++i) {
            const auto& candidate = devices[i];
            if (used[i] || candidate.model != device.model || candidate.gate != device.nodes[1] ||
                std::minmax(candidate.first, candidate.second) != pair)
                continue;
            if (unit > 0 && std::fabs(candidate.width * unit - device.param("w")) > 1e-6) continue;
            found = i;
            break;
        }
        if (found == devices.size()) throw Error(where + ": no extracted device matches " + device.name);
        used[found] = true;
        const auto& matched = devices[found];
        const double scale = device.param("w") / matched.width;
        if (unit == 0) unit = scale;
        if (std::fabs(scale - unit) > 1e-9 || std::fabs(device.param("l") / matched.length - unit) > 1e-9)
            throw Error(where + ": " + device.name + " is not drawn at " + format_number(unit) + " um a layout unit");

        // Parallel fingers on the same nets may take each other's values, which leaves every state unchanged
        const auto lengths = measure_diffusion(rects, matched, where + " line " + std::to_string(matched.line));
        device.set_param("sa", std::round(lengths.sa * unit * 1e4) / 1e4);
        device.set_param("sb", std::round(lengths.sb * unit * 1e4) / 1e4);
    }
    if (std::count(used.begin(), used.end(), true) != static_cast<long>(devices.size()))
        throw Error(where + ": the extraction holds devices that the netlist does not");
}

}  // namespace omber::netlist
