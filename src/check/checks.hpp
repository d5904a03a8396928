// Own checks of the written Liberty
#pragma once

#include <map>
#include <string>
#include <vector>

#include "common/args.hpp"
#include "logic/function.hpp"
#include "netlist/netlist.hpp"

namespace omber::check {

struct LibertyCell {
    std::string name;
    std::vector<std::string> inputs;
    std::vector<std::pair<std::string, double>> leakage;  // when, watts
    std::map<std::string, double> nominal;  // nominal_value of each state that carries one, watts
};

// The state whose mean over local mismatch playback simulates: the greatest value among the states that carry
// a nominal_value, the first of equals; empty where none does
std::string mean_state(const LibertyCell& cell);

struct LibertyFacts {
    std::string library_name;
    std::string corner;
    double temperature = 0;
    double voltage = 0;
    std::vector<LibertyCell> cells;
};

// Cells, leakage groups and corner of a written library; a cell without leakage groups fails unless allowed
LibertyFacts read_liberty_facts(const std::string& text, const std::string& source, bool require_leakage = true);

// Probability of a full input vector when each input is 1 with its duty, independently
double state_probability(const logic::Assignment& state, const std::map<std::string, double>& duties);

// Leakage that report_power must give for one instance at the duties
double weighted_leakage(const LibertyCell& cell, const std::map<std::string, double>& duties);

struct Comparison {
    std::string name;
    double model = 0;
    double reference = 0;
    double allowed = 0;
    bool passes = false;
};

// Playback bound: 5% of the simulated value or 1 pA at the supply, whichever is larger
Comparison playback_compare(const std::string& name, double liberty_watts, double simulated_watts, double vdd);
// Single-device and oxide bound: the ratio must lie within 0.8 to 1.25, which a factor of 2 cannot
Comparison ratio_compare(const std::string& name, double model, double reference);

// Oxide capacitance of every gate on a pin, eps_ox W L / tox, with W and L in microns
double gate_oxide_capacitance(const std::vector<std::pair<std::string, std::vector<double>>>& gates, double tox_n,
                              double tox_p);
// Extracted capacitance on a node: the sum of every capacitor with one end on it and the other elsewhere
double wiring_capacitance(const std::vector<netlist::Capacitor>& capacitors, const std::string& node);

// STA bound: 0.1%, far below a lost VPB part or a factor of 2
Comparison sta_compare(const std::string& name, double sta_watts, double expected_watts);

std::string comparison_table(const std::vector<Comparison>& rows, const std::string& unit, double scale);

struct PendingRow {
    std::string key;
    std::string reason;
};

// signoff/pending: a key and a reason on each line; blank lines and # comments are skipped
std::vector<PendingRow> parse_pending(const std::string& text, const std::string& source);

// A missed-path:CELL/CORNER/PIN-OUTPUT row: the arcs of PIN that the written library of CORNER leaves out because
// their timed paths miss
struct MissedPath {
    std::string key, cell, corner, pin, output;
};

// Every missed-path row of the corner; a garbled missed-path key fails
std::vector<MissedPath> missed_paths(const std::vector<PendingRow>& pending, const std::string& corner);

// Problems between the arcs left out of the written Liberty and the missed: rows of the pending list
std::vector<std::string> compare_misses(const std::vector<PendingRow>& pending,
                                        const std::vector<std::pair<std::string, std::string>>& misses);

// Subcommands of omber check
int playback_deck(const Args& args);
int playback_compare_command(const Args& args);
int device_deck(const Args& args);
int device_compare_command(const Args& args);
int sta_design(const Args& args);
int sta_compare_command(const Args& args);
int capacitance_command(const Args& args);
int misses_command(const Args& args);

}  // namespace omber::check
