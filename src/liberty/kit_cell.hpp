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

// A flip-flop group: ff (IQ, IQ_N) { clocked_on, next_state, clear, preset }
struct KitFlop {
    std::string state;           // IQ
    std::string state_inverted;  // IQ_N
    std::string clocked_on;
    std::string next_state;
    std::string clear;   // empty where the cell has none
    std::string preset;
};

struct KitCell {
    std::string name;
    std::vector<std::string> inputs;   // in the netlist's port order
    std::vector<std::string> outputs;
    std::vector<std::string> supplies; // pg_pin names
    std::map<std::string, std::string> functions;    // output -> Liberty function
    std::map<std::string, std::string> three_state;  // output -> the condition that floats it
    std::map<std::string, KitIndex> index;           // related pin -> starting index of its arcs
    std::vector<KitFlop> flops;
    std::vector<std::string> leakage_whens;          // when strings of the kit's leakage groups, in its order
};

// Pins that the leakage states name: the inputs, then every output that holds a flip-flop's state
std::vector<std::string> state_pins(const KitCell& cell);

// Whether a full vector over state_pins can occur: a cleared or preset flip-flop fixes its outputs
bool state_reachable(const KitCell& cell, const std::map<std::string, bool>& state);

// The flip-flop value that an output shows in a state vector, and whether it is inverted; false when the
// output holds no flop
bool stored_output(const KitCell& cell, const std::string& output, bool& inverted);

// Pins, functions and index values of one cell in a shipped Liberty file (no table values are read)
KitCell read_kit_cell(const std::string& liberty_file, const std::string& cell,
                      const std::vector<std::string>& port_order);
KitCell kit_cell_from_text(const std::string& cell_text, const std::string& source,
                           const std::vector<std::string>& port_order);

// Cell area from a LEF macro's SIZE, in square microns
double lef_area(const std::string& lef_text, const std::string& cell);

}  // namespace omber::liberty
