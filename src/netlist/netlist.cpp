// Cell netlist import
#include "netlist/netlist.hpp"

#include <algorithm>
#include <cmath>
#include <set>
#include <tuple>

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

Capacitor parse_capacitor(const Line& line, const std::string& source)
{
    const auto where = source + ":" + std::to_string(line.number);
    const auto fields = split_whitespace(line.text);
    if (fields.size() != 4) throw Error(where + ": capacitor line needs two nodes and a value: " + line.text);
    Capacitor capacitor{fields[0], fields[1], fields[2], parse_spice_number(fields[3], where + " capacitance")};
    if (!(capacitor.farads >= 0)) throw Error(where + ": negative capacitance: " + line.text);
    return capacitor;
}

// Model and drawn size of a device, rounded to 0.1 nm so that 650000u and 0.65 compare equal
using SizeKey = std::tuple<std::string, long, long, long>;

SizeKey size_key(const Device& device)
{
    const auto tenth_nm = [](double microns) { return std::lround(microns * 1e4); };
    const long count = device.has_param("m") ? std::lround(device.param("m")) : 1;
    return {device.model, tenth_nm(device.param("w")), tenth_nm(device.param("l")), count};
}

std::string describe(const SizeKey& key)
{
    return std::get<0>(key) + " w=" + format_number(std::get<1>(key) / 1e4) +
           " l=" + format_number(std::get<2>(key) / 1e4) + " m=" + std::to_string(std::get<3>(key));
}

// What a net connects to: one entry per device terminal, the drain and source alike
using NetSignature = std::vector<std::string>;

std::map<std::string, NetSignature> net_signatures(const Subckt& subckt)
{
    static const char* terminals[] = {"source or drain", "gate", "source or drain", "bulk"};
    std::map<std::string, NetSignature> nets;
    for (const auto& device : subckt.devices)
        for (size_t t = 0; t < 4; ++t) nets[device.nodes[t]].push_back(describe(size_key(device)) + " " + terminals[t]);
    for (auto& [net, signature] : nets) std::sort(signature.begin(), signature.end());
    return nets;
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
            if (!importing) continue;
            if (toupper(fields[0][0]) == 'C')
                current->capacitors.push_back(parse_capacitor(line, source));
            else
                current->devices.push_back(parse_device(line, source));
        }
    }
    if (current) throw Error(source + ": subcircuit " + current->name + " is not closed");
    for (const auto& cell : wanted)
        if (!subckts.count(cell)) throw Error(source + ": no subcircuit " + cell);
    return subckts;
}

Subckt check_extraction(const Subckt& extracted, const Subckt& kit, const std::string& source)
{
    const std::string where = source + ": " + extracted.name;
    if (extracted.name != kit.name) throw Error(source + ": extraction of " + extracted.name + " checked against " + kit.name);

    // Ports: the same set, written in the kit's order
    std::set<std::string> ours(extracted.ports.begin(), extracted.ports.end());
    std::set<std::string> theirs(kit.ports.begin(), kit.ports.end());
    if (ours.size() != extracted.ports.size()) throw Error(where + ": a port is repeated");
    if (ours != theirs)
        throw Error(where + ": ports " + join(extracted.ports, " ") + " differ from the kit's " + join(kit.ports, " "));

    // Devices: the same count of each model and size
    if (extracted.devices.size() != kit.devices.size())
        throw Error(where + ": " + std::to_string(extracted.devices.size()) + " devices extracted, the kit's netlist has " +
                    std::to_string(kit.devices.size()));
    std::vector<SizeKey> extracted_sizes, kit_sizes;
    for (const auto& device : extracted.devices) extracted_sizes.push_back(size_key(device));
    for (const auto& device : kit.devices) kit_sizes.push_back(size_key(device));
    std::sort(extracted_sizes.begin(), extracted_sizes.end());
    std::sort(kit_sizes.begin(), kit_sizes.end());
    const auto mismatch = std::mismatch(extracted_sizes.begin(), extracted_sizes.end(), kit_sizes.begin());
    if (mismatch.first != extracted_sizes.end())
        throw Error(where + ": extracted device " + describe(*mismatch.first) + " where the kit's netlist has " +
                    describe(*mismatch.second));

    // Connections: each port reaches the same device terminals, and the internal nets match as a whole
    const auto extracted_nets = net_signatures(extracted);
    const auto kit_nets = net_signatures(kit);
    std::vector<NetSignature> extracted_inside, kit_inside;
    for (const auto& [net, signature] : extracted_nets)
        if (!theirs.count(net)) extracted_inside.push_back(signature);
    for (const auto& [net, signature] : kit_nets)
        if (!theirs.count(net)) kit_inside.push_back(signature);
    for (const auto& port : kit.ports) {
        const auto ours_found = extracted_nets.find(port);
        const auto theirs_found = kit_nets.find(port);
        const NetSignature none;
        if ((ours_found == extracted_nets.end() ? none : ours_found->second) !=
            (theirs_found == kit_nets.end() ? none : theirs_found->second))
            throw Error(where + ": port " + port + " reaches other device terminals than in the kit's netlist");
    }
    std::sort(extracted_inside.begin(), extracted_inside.end());
    std::sort(kit_inside.begin(), kit_inside.end());
    if (extracted_inside != kit_inside)
        throw Error(where + ": the internal nets connect other device terminals than in the kit's netlist");

    Subckt checked = extracted;
    checked.ports = kit.ports;
    return checked;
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
    for (const auto& capacitor : subckt.capacitors)
        out += capacitor.name + " " + capacitor.first + " " + capacitor.second + " " + format_number(capacitor.farads) + "\n";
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
