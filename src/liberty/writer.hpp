// Liberty writer
#pragma once

#include <map>
#include <optional>
#include <string>
#include <utility>
#include <vector>

#include "liberty/header.hpp"
#include "timing/table.hpp"

namespace omber::liberty {

// A state's leakage over local mismatch on the leakage corner at the grid centre
struct LeakageStatistics {
    double mean_watts = 0;  // the written value
    double nominal_watts = 0;  // sample 0
    double sigma_log10 = 0;
    double skewness_log10 = 0;
};

struct LeakageGroup {
    std::string when;
    double vpwr = 0;  // watts drawn from VPWR by the nominal device
    double vpb = 0;   // watts drawn from VPB by the nominal device
    std::optional<LeakageStatistics> statistics;
};

// Names of the user attributes that a leakage_power group with statistics carries
const std::vector<std::string>& statistics_attributes();

struct PinCapacitance {
    double rise = 0;  // farads
    double fall = 0;
};

struct TimingArc {
    std::string related_pin;
    std::string when;      // side state, empty where the pin has only one
    std::string sdf_cond;  // the same state for SDF
    std::string sense;  // positive_unate, negative_unate, non_unate
    timing::Table2D cell_rise, cell_fall, rise_transition, fall_transition;  // seconds, farads
};

struct CellModel {
    std::string name;
    double area = 0;
    std::vector<std::string> inputs;
    std::string output;
    std::string function;
    std::vector<LeakageGroup> leakage;
    std::map<std::string, PinCapacitance> capacitance;
    std::vector<TimingArc> arcs;
    double max_transition = 0;   // seconds
    double max_capacitance = 0;  // farads
};

std::string template_name(size_t slews, size_t loads);

// Take the timing groups of the given pins out of a cell, and return how many each pin lost. A pin that is no
// input, a pin without a timing group and a cell left with none fail
std::vector<size_t> leave_out_arcs(CellModel& cell, const std::vector<std::string>& pins);

// One cell group in the units of the header
std::string write_cell(const CellModel& cell, const HeaderFacts& units);

struct HeaderSpec {
    HeaderFacts shipped;          // units, thresholds and slew derate come from here
    std::string library_name;
    std::string corner;
    double temperature = 0;
    double voltage = 0;
    std::vector<std::pair<size_t, size_t>> template_sizes;
    bool statistics = false;  // define the statistics attributes of leakage_power
    std::vector<std::string> comments;
};

std::string write_header(const HeaderSpec& spec);

// Library text of a header and cell groups
std::string merge(const HeaderSpec& spec, const std::vector<std::string>& cells);

// Table sizes that the cell groups use
std::vector<std::pair<size_t, size_t>> template_sizes_in(const std::vector<std::string>& cells);
// Whether any cell group carries the statistics attributes
bool statistics_in(const std::vector<std::string>& cells);

}  // namespace omber::liberty
