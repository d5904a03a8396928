// Cell netlist import
#pragma once

#include <map>
#include <set>
#include <string>
#include <utility>
#include <vector>

namespace omber::netlist {

struct Device {
    std::string name;                  // X0, or MM0 in CDL
    std::vector<std::string> nodes;    // drain, gate, source, bulk
    std::string model;                 // sky130_fd_pr__nfet_01v8
    std::vector<std::pair<std::string, double>> params;  // w and l in microns, m, mult

    double param(const std::string& key) const;
    bool has_param(const std::string& key) const;
    void set_param(const std::string& key, double value);
};

struct Capacitor {
    std::string name;
    std::string first, second;  // nodes
    double farads = 0;
};

struct Subckt {
    std::string name;
    std::vector<std::string> ports;
    std::vector<Device> devices;
    std::vector<Capacitor> capacitors;  // extracted netlists only
};

// A statement of a netlist file with its first line number, continuations joined and comments dropped
struct Line {
    std::string text;
    int number = 0;
};
std::vector<Line> logical_lines(const std::string& text);

// The kit's device subcircuits that an import may instantiate
const std::set<std::string>& known_models();

// Subcircuits of a kit SPICE file (hd). The cells named are imported strictly; the others must only
// open and close properly
std::map<std::string, Subckt> parse_spice(const std::string& text, const std::string& source,
                                          const std::vector<std::string>& cells);

// A Magic extraction of a cell checked against the kit's netlist of the same cell: the same ports and the same
// devices by model and size, or an error. The result keeps the extraction's devices, junction areas and
// capacitors, with the kit's port order
Subckt check_extraction(const Subckt& extracted, const Subckt& kit, const std::string& source);

// Subcircuits of a kit CDL file (hdll), each MOS device turned into an instance of the kit's device
// subcircuit with the CDL m as both m and mult. The cells named are imported strictly; the others must only
// open and close properly
std::map<std::string, Subckt> parse_cdl(const std::string& text, const std::string& source,
                                        const std::vector<std::string>& cells);

// One subcircuit as a SPICE deck fragment that ngspice reads with the combined models
std::string write_subckt(const Subckt& subckt, const std::string& origin);

// Subcircuit header (ports) read straight from a netlist file without importing its devices
std::vector<std::string> subckt_ports(const std::string& text, const std::string& name);

}  // namespace omber::netlist
