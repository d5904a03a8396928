// CDL import
#include <cctype>
#include <cmath>
#include <set>

#include "common/error.hpp"
#include "common/text.hpp"
#include "netlist/netlist.hpp"

namespace omber::netlist {

namespace {

const std::string device_prefix = "sky130_fd_pr__";
constexpr double special_nfet_width = 0.42;

// Layout parameters that the import drops. In a probe, keeping the length of diffusion (sa, sb, sd) moved
// a21oi_2 at tt_025C_1v80 on tt_leak from a median of -40.2% against the kit's table to +155.9%, and its state
// !A1&A2&!B1 from 0.0% to -51.7%, so the kit's tables appear to leave them out. The device subcircuits take no
// topography, area or perim
const std::set<std::string>& dropped_params()
{
    static const std::set<std::string> keys = {"sa", "sb", "sd", "topography", "area", "perim"};
    return keys;
}

double positive_number(const std::string& text, const std::string& what)
{
    const double value = parse_number(text, what);
    if (!(value > 0)) throw Error(what + " must be positive, not '" + text + "'");
    return value;
}

double whole_count(const std::string& text, const std::string& what)
{
    const double value = positive_number(text, what);
    if (value != std::floor(value)) throw Error(what + " must be a whole number, not '" + text + "'");
    return value;
}

Device parse_mos(const Line& line, const std::string& source)
{
    const auto where = source + ":" + std::to_string(line.number);
    const auto fields = split_whitespace(line.text);
    if (std::toupper(static_cast<unsigned char>(fields[0][0])) != 'M')
        throw Error(where + ": only MOS devices (M) are imported: " + line.text);
    if (fields.size() < 6) throw Error(where + ": device line needs four nodes and a model: " + line.text);

    // Name the kit's device subcircuit
    Device device;
    device.name = "X" + fields[0];
    device.nodes.assign(fields.begin() + 1, fields.begin() + 5);
    device.model = device_prefix + fields[5];
    if (!known_models().count(device.model)) throw Error(where + ": unknown device model " + fields[5]);

    // Read the size and count, and check the layout parameters that are dropped
    std::set<std::string> seen;
    double count = 0, mult = 0;
    for (size_t i = 6; i < fields.size(); ++i) {
        const auto equal = fields[i].find('=');
        if (equal == std::string::npos || equal == 0 || equal + 1 == fields[i].size())
            throw Error(where + ": garbled parameter '" + fields[i] + "'");
        const std::string key = to_lower(fields[i].substr(0, equal));
        const std::string value = fields[i].substr(equal + 1);
        const std::string what = where + ": " + key;
        if (!seen.insert(key).second) throw Error(where + ": parameter " + key + " given twice");
        if (key == "w" || key == "l") {
            device.params.emplace_back(key, positive_number(value, what));
        } else if (key == "m") {
            count = whole_count(value, what);
        } else if (key == "mult") {
            mult = whole_count(value, what);
        } else if (key == "topography") {
            if (value != "normal") throw Error(what + ": unknown value '" + value + "'");
        } else if (dropped_params().count(key)) {
            parse_number(value, what);
        } else {
            throw Error(where + ": unknown parameter '" + fields[i] + "'");
        }
    }
    if (!seen.count("w") || !seen.count("l")) throw Error(where + ": device without w and l");
    if (!seen.count("m")) throw Error(where + ": device without m");
    if (seen.count("mult") && mult != 1)
        throw Error(where + ": mult=" + format_number(mult) + " is not imported; only m gives the device count");

    // The combined library has no nfet_01v8 bin below 0.42 um, so narrower nfets become special_nfet_01v8, as the
    // hd netlist names them. The leakage corners define special_nfet_01v8 as a plain nfet_01v8
    if (device.model == device_prefix + "nfet_01v8" && device.param("w") < special_nfet_width)
        device.model = device_prefix + "special_nfet_01v8";

    // The combined models use mult in the mismatch term only, so m carries the count and mult follows it
    device.params.emplace_back("m", count);
    device.params.emplace_back("mult", count);
    return device;
}

}  // namespace

std::map<std::string, Subckt> parse_cdl(const std::string& text, const std::string& source,
                                        const std::vector<std::string>& cells)
{
    const std::set<std::string> wanted(cells.begin(), cells.end());
    std::map<std::string, Subckt> subckts;
    std::set<std::string> seen;
    Subckt current;
    bool open = false;
    for (const auto& line : logical_lines(text)) {
        const auto where = source + ":" + std::to_string(line.number);
        const auto fields = split_whitespace(line.text);
        const std::string keyword = to_lower(fields[0]);
        if (keyword == ".subckt") {
            if (open) throw Error(where + ": .SUBCKT inside " + current.name);
            if (fields.size() < 3) throw Error(where + ": .SUBCKT without ports");
            current = Subckt{};
            current.name = fields[1];
            for (size_t i = 2; i < fields.size(); ++i) {
                if (fields[i].find('=') != std::string::npos)
                    throw Error(where + ": subcircuit parameters are not supported");
                current.ports.push_back(fields[i]);
            }
            if (!seen.insert(current.name).second)
                throw Error(where + ": subcircuit " + current.name + " defined twice");
            open = true;
        } else if (keyword == ".ends") {
            if (!open) throw Error(where + ": .ENDS without .SUBCKT");
            if (fields.size() > 2 || (fields.size() == 2 && fields[1] != current.name))
                throw Error(where + ": .ENDS does not close " + current.name);
            if (wanted.count(current.name)) {
                if (current.devices.empty()) throw Error(where + ": subcircuit " + current.name + " has no devices");
                subckts.emplace(current.name, current);
            }
            open = false;
        } else if (keyword[0] == '.') {
            throw Error(where + ": unexpected control line " + fields[0]);
        } else {
            if (!open) throw Error(where + ": device outside a subcircuit");
            if (wanted.count(current.name)) current.devices.push_back(parse_mos(line, source));
        }
    }
    if (open) throw Error(source + ": subcircuit " + current.name + " is not closed");
    for (const auto& cell : wanted)
        if (!subckts.count(cell)) throw Error(source + ": no subcircuit " + cell);
    return subckts;
}

}  // namespace omber::netlist
