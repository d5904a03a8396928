// Leakage and timing deck generators
#pragma once

#include <map>
#include <string>
#include <vector>

#include "logic/function.hpp"

namespace omber::deck {

// Cell and setting shared by every deck of one cell
struct CellSetup {
    std::string title;        // names the model file
    std::string models;       // deck lines that load the device models
    std::string netlist;      // as written in the .include line
    std::string cell;
    std::vector<std::string> ports;
    std::vector<std::string> inputs;
    std::vector<std::string> outputs;
    double vdd = 0;
};

std::string source_name(const std::string& pin);
std::string side_key(const logic::Assignment& side, const std::vector<std::string>& inputs);

// One leakage state. Each op of a state resets the circuit and sets the options and the temperature again. A
// combinational state then sets its inputs by alter; a state with lines of its own sets them there instead,
// before the reset, by alterparam of the deck's parameters
struct LeakageState {
    std::string name;           // the when string, as the result line carries it
    logic::Assignment inputs;   // level of every input
    std::string lines;          // empty for a combinational state
};

// One supply and the temperatures run at it
struct Condition {
    double supply = 0;
    std::vector<double> temperatures;
};

struct LeakageDeck {
    CellSetup setup;  // its vdd is the first condition's supply
    std::vector<Condition> conditions;
    std::vector<LeakageState> states;
    std::string parameters;     // .param lines of the states' own lines
    std::string input_sources;  // input sources of the states' own lines; empty for DC sources that alter sets
    std::string fixtures;       // sources and .nodeset lines beside the cell; {supply} is the supply parameter
    std::string before_states;  // control lines at each temperature before the first state, such as a transient
    std::vector<std::pair<std::string, std::string>> extra_values;  // result field and its ngspice expression
};


std::string leakage_deck(const LeakageDeck& deck);

// Solver settings of every leakage operating point, set again after each reset
std::string solver_options(const std::string& gmin = "1e-15");

enum class PointKind { Timing, Capacitance };

struct TimingPoint {
    PointKind kind = PointKind::Timing;
    std::string pin;
    logic::Assignment side;  // the other inputs
    logic::Sense sense = logic::Sense::None;
    double slew = 0;  // library slew index value, seconds
    double load = 0;  // farads
};

struct Thresholds {
    double input_rise = 50, input_fall = 50;
    double output_rise = 50, output_fall = 50;
    double lower_rise = 20, upper_rise = 80;
    double lower_fall = 20, upper_fall = 80;
    double slew_derate = 1;
};

struct TimingDeck {
    CellSetup setup;
    std::string output;
    double temperature = 0;
    Thresholds thresholds;
    std::vector<TimingPoint> points;
};

// Full 0 to 100% time of a straight ramp whose library slew is slew
double ramp_time(double slew, double lower_pct, double upper_pct, double derate);
// Time allowed for the output to settle after an edge
double settle_time(double ramp, double load);

std::string timing_deck(const TimingDeck& deck);

constexpr const char* leak_tag = "OMBER_LEAK";
// The same operating point again at a tenth of the gmin, to flag a state whose leakage moves with gmin
constexpr const char* gmin_tag = "OMBER_GMIN";
constexpr const char* timing_tag = "OMBER_TIM";
constexpr const char* capacitance_tag = "OMBER_CAP";

}  // namespace omber::deck
