// NLDM tables from timing runs
#pragma once

#include <map>
#include <string>
#include <vector>

#include "common/tsv.hpp"
#include "logic/function.hpp"
#include "timing/table.hpp"

namespace omber::timing {

// One simulated point of one side state: both output edges
struct Sample {
    double delay_rise = 0, transition_rise = 0;  // output rising
    double delay_fall = 0, transition_fall = 0;  // output falling
};

// One arc: a related pin in one side state, which fixes its sense
struct Arc {
    std::string pin;
    logic::Assignment side;   // every other input
    std::string side_text;    // as the decks write it
    logic::Sense sense = logic::Sense::None;
    bool only_state = true;   // the pin's only sensitising side state
    std::vector<double> slews;  // starting grid, seconds
    std::vector<double> loads;  // farads
};

// Key of a simulated point: pin, side, slew, load as the deck writes them
std::string point_key(const std::string& pin, const std::string& side, double slew, double load);

struct Measured {
    // point_key -> sample, already turned from input edges to output edges
    std::map<std::string, Sample> samples;
};

struct Limits {
    double pct = 2.5;       // refinement target, tighter than the sign-off bound
    double absolute = 1e-12;
};

// Read OMBER_TIM rows; fail on an output that did not settle at a rail before the next edge
void add_timing_rows(Measured& measured, const Tsv& rows, const std::vector<Arc>& arcs, double vdd,
                     double slew_derate);

struct ArcTables {
    Table2D cell_rise, cell_fall, rise_transition, fall_transition;
};

ArcTables arc_tables(const Arc& arc, const std::vector<double>& slews, const std::vector<double>& loads,
                     const Measured& measured);

struct BetweenError {
    std::string table;
    double slew = 0, load = 0;
    double model = 0, simulated = 0;
    bool passes = true;
};

// Errors of bilinear interpolation at every midpoint and centre of the grid
std::vector<BetweenError> between_errors(const Arc& arc, const std::vector<double>& slews,
                                         const std::vector<double>& loads, const Measured& measured,
                                         const Limits& limits);

struct Grid {
    std::vector<double> slews, loads;
};

// Grid after a round: points added on the axis whose midpoints miss, both where only a centre misses
Grid refine(const Arc& arc, const Grid& grid, const Measured& measured, const Limits& limits);

}  // namespace omber::timing
