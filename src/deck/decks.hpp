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

// One device's model card with the section's own lint and wint
struct CdCard {
    std::string field;  // x0, the device's name in the check fields lint_x0 and wint_x0
    std::string card;   // x1.x0:nshort_model.40
    double lint = 0, wint = 0;  // metres
};

// Global CD offsets of one grid point; lint falls by dpoly and wint rises by dactive
struct GridPoint {
    double dpoly_nm = 0;
    double dactive_nm = 0;
};

// An offset added to the specification's grid because the check between points needed it
struct AddedOffset {
    std::string axis;  // dpoly, dactive
    double offset_nm = 0;
    std::string reason;
};

// The specification's grid, 5 by 5 offsets in equal steps, and the offsets added to it
struct SpecifiedGrid {
    std::vector<double> dpoly_nm, dactive_nm;
    std::vector<AddedOffset> added;
};

const SpecifiedGrid& specified_grid();

// The named grid: full (the specification's grid with its added offsets, 6 poly by 5 active) or centre
std::vector<GridPoint> cd_grid(const std::string& name);
std::string grid_table(const std::vector<GridPoint>& grid);

// Leakage over a CD grid with local Monte Carlo at each point, in one session of the combined library.
// Sample 0 is the nominal device; sample k uses seed seed_base + k at every grid point
struct VariabilityDeck {
    LeakageDeck leakage;
    std::vector<CdCard> cards;  // none for the anchor, whose grid must then be the centre alone
    std::vector<GridPoint> grid;
    long samples = 0;  // Monte Carlo samples after sample 0
    long seed_base = 0;
    bool gmin_every_sample = false;  // the gmin rerun for every sample, not for sample 0 alone
};

std::string variability_deck(const VariabilityDeck& deck);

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
// lint and wint read back from every card after the altermod lines of each operating point
constexpr const char* cd_tag = "OMBER_CD";
// lint and wint of every card as the section loads them, before any altermod
constexpr const char* section_tag = "OMBER_SECTION";
// Grid table beside a variability deck, named in the deck by a *@grid line
constexpr const char* grid_file = "grid.tsv";
constexpr const char* timing_tag = "OMBER_TIM";
constexpr const char* capacitance_tag = "OMBER_CAP";

}  // namespace omber::deck
