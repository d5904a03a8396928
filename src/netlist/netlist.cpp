// Cell netlist import
#include "netlist/netlist.hpp"

#include <set>

#include "common/error.hpp"
#include "common/text.hpp"

namespace omber::netlist {

double Device::param(const std::string& key) const
{
    for (const auto& [name, value] : params)
        if (name == key) return value;
    throw Error("device " + this->name + " has no parameter " + key);
}

bool Device::has_param(const std::string& key) const
{
    for (const auto& entry : params)
        if (entry.first == key) return true;
    return false;
}

void Device::set_param(const std::string& key, double value)
{
    for (auto& entry : params)
        if (entry.first == key) {
            entry.second = value;
            return;
        }
    params.emplace_back(key, value);
}

std::vector<Line> logical_lines(const std::string& text)
{
    std::vector<Line> lines;
    int number = 0;
    for (const std::string& raw : split_lines(text)) {
        ++number;
        const std::string line = trim(raw);
        if (line.empty() || line[0] == '*') continue;
        if (line[0] == '+') {
            if (lines.empty()) throw Error("line " + std::to_string(number) + ": continuation with nothing before it");
            lines.back().text += " " + line.substr(1);
            continue;
        }
        lines.push_back({line, number});
    }
    return lines;
}

const std::set<std::string>& known_models()
{
    static const std::set<std::string> models = {
        "sky130_fd_pr__nfet_01v8",     "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8",
        "sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__special_nfet_01v8",
    };
    return models;
}

namespace {

Device parse_device(const Line& line, const std::string& source)
{
    const auto where = source + ":" + std::to_string(line.number);
    const auto fields = split_whitespace(line.text);
    if (fields.size() < 6) throw Error(where + ": device line needs four nodes and a model: " + line.text);
    Device device;
    device.name = fields[0];
    if (toupper(device.name[0]) != 'X') throw Error(where + ": only subcircuit devices (X) are imported: " + line.text);
    device.nodes.assign(fields.begin() + 1, fields.begin() + 5);
    device.model = fields[5];
    if (!known_models().count(device.model)) throw Error(where + ": unknown device model " + device.model);
    for (size_t i = 6; i < fields.size(); ++i) {
        const auto equal = fields[i].find('=');
        if (equal == std::string::npos || equal == 0 || equal + 1 == fields[i].size())
            throw Error(where + ": garbled parameter '" + fields[i] + "'");
        const std::string key = to_lower(fields[i].substr(0, equal));
        if (device.has_param(key)) throw Error(where + ": parameter " + key + " given twice");
        const double value = parse_spice_number(fields[i].substr(equal + 1), where + " " + key);
        // Kit sizes are in metres times 1e6 under the models' scale of 1u, so keep microns
        device.params.emplace_back(key, value);
    }
    if (!device.has_param("w") || !device.has_param("l")) throw Error(where + ": device without w and l");
    if (device.param("w") <= 0 || device.param("l") <= 0) throw Error(where + ": device size not positive");
    return device;
}

}  // namespace

std::map<std::string, Subckt> parse_spice(const std::string& text, const std::string& source,
                                          const std::vector<std::string>& cells)
{
    const std::set<std::string> wanted(cells.begin(), cells.end());
    std::map<std::string, Subckt> subckts;
    std::set<std::string> seen;
    Subckt* current = nullptr;
    Subckt pending;
    bool importing = false;
    for (const auto& line : logical_lines(text)) {
        const auto where = source + ":" + std::to_string(line.number);
        const auto fields = split_whitespace(line.text);
        const std::string keyword = to_lower(fields[0]);
        if (keyword == ".subckt") {
            if (current) throw Error(where + ": .subckt inside " + current->name);
            if (fields.size() < 3) throw Error(where + ": .subckt without ports");
            pending = Subckt{};
            pending.name = fields[1];
            for (size_t i = 2; i < fields.size(); ++i) {
                if (fields[i].find('=') != std::string::npos)
                    throw Error(where + ": subcircuit parameters are not supported");
                pending.ports.push_back(fields[i]);
            }
            current = &pending;
            importing = wanted.count(pending.name) > 0;
            if (!seen.insert(pending.name).second) throw Error(where + ": subcircuit " + pending.name + " defined twice");
        } else if (keyword == ".ends") {
            if (!current) throw Error(where + ": .ends without .subckt");
            if (importing) {
                if (current->devices.empty()) throw Error(where + ": subcircuit " + current->name + " has no devices");
                subckts.emplace(current->name, *current);
            }
            current = nullptr;
        } else if (keyword[0] == '.') {
            throw Error(where + ": unexpected control line " + fields[0]);
        } else {
            if (!current) throw Error(where + ": device outside a subcircuit");
            if (importing) current->devices.push_back(parse_device(line, source));
        }
    }
    if (current) throw Error(source + ": subcircuit " + current->name + " is not closed");
    for (const auto& cell : wanted)
        if (!subckts.count(cell)) throw Error(source + ": no subcircuit " + cell);
    return subckts;
}

std::string write_subckt(const Subckt& subckt, const std::string& origin)
{
    std::string out = "* " + subckt.name + " imported by omber netlist from " + origin + "\n";
    out += ".subckt " + subckt.name + " " + join(subckt.ports, " ") + "\n";
    for (const auto& device : subckt.devices) {
        out += device.name + " " + join(device.nodes, " ") + " " + device.model;
        for (const auto& [key, value] : device.params) out += " " + key + "=" + format_number(value);
        out += "\n";
    }
    out += ".ends\n";
    return out;
}

std::vector<std::string> subckt_ports(const std::string& text, const std::string& name)
{
    for (const std::string& raw : split_lines(text)) {
        const auto fields = split_whitespace(raw);
        if (fields.size() >= 2 && to_lower(fields[0]) == ".subckt" && fields[1] == name)
            return std::vector<std::string>(fields.begin() + 2, fields.end());
    }
    throw Error("no subcircuit " + name + " in the netlist");
}

}  // namespace omber::netlist
