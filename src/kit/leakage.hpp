// Kit leakage tables and the comparison with them
#pragma once

#include <string>
#include <vector>

namespace omber::kit {

struct KitState {
    std::string when;
    double watts = 0;
};

// Leakage groups of one cell in a shipped Liberty text, in watts; empty when the cell has none
std::vector<KitState> kit_leakage(const std::string& library_text, const std::string& cell, double watts_per_unit,
                                  const std::string& source);

struct LeakageCount {
    size_t cells = 0;
    size_t untabled = 0;  // no leakage group and a cell_leakage_power of 0
};

// Cells of a shipped Liberty text, and how many of them it ships without leakage
LeakageCount count_untabled(const std::string& library_text, const std::string& source);

struct StateError {
    std::string when;
    double ours = 0;   // watts
    double kit = 0;    // watts
    double error = 0;  // (ours - kit) / kit
};

struct OurState {
    std::string when;
    double watts = 0;
};

// Pair each of our states with the kit's, matched as input vectors over pins. A state in one list and
// not the other, a repeated state, or a kit value that is not positive fails
std::vector<StateError> pair_states(const std::vector<KitState>& kit, const std::vector<OurState>& ours,
                                    const std::vector<std::string>& pins, const std::string& where);

// Median of a non-empty list; the mean of the two middle values for an even count
double median(std::vector<double> values);

// Index of the state with the largest absolute error; the first of equal ones
size_t worst_state(const std::vector<StateError>& errors);

struct Summary {
    size_t count = 0;
    double signed_median = 0;
    double absolute_median = 0;
    StateError worst;
};

Summary summarise(const std::vector<StateError>& errors, const std::string& where);

// The gate: the median of absolute errors within the bound, both as fractions
bool within(double absolute_median, double bound);

struct Bin {
    double low = 0, high = 0;  // fractions; -inf and +inf at the ends
    size_t count = 0;
};

// Signed errors counted into the bins between edges, with one open bin below and one above
std::vector<Bin> histogram(const std::vector<double>& errors, const std::vector<double>& edges);

// Edges of the report's histogram, as fractions
const std::vector<double>& histogram_edges();

}  // namespace omber::kit
