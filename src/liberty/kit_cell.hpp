// Cell interface from the kit's views
#pragma once

#include <map>
#include <string>
#include <vector>

namespace omber::liberty {

struct KitIndex {
    std::vector<double> slews;  // index_1, library time unit
    std::vector<double> loads;  // index_2, library capacitance unit
};

struct KitCell {
    std::string name;
    std::vector<std::string> inputs;   // in the netlist's port order
    std::vector<std::string> outputs;
    std::vector<std::string> supplies; // pg_pin names
    std::map<std::string, std::string> functions;  // output -> Liberty function
    std::map<std::string, KitIndex> index;         // related pin -> starting index of its arcs
};

// Pins, functions and index values of one cell in a shipped Liberty file (no table values are read)
KitCell read_kit_cell(const std::string& liberty_file, const std::string& cell,
                      const std::vector<std::string>& port_order);
KitCell kit_cell_from_text(const std::string& cell_text, const std::string& source,
                           const std::vector<std::string>& port_order);

// Cell area from a LEF macro's SIZE, in square microns
double lef_area(const std::string& lef_text, const std::string& cell);

}  // namespace omber::liberty
