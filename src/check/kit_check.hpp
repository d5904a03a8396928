// Leakage against the kit's tables at the shipped corners
#pragma once

#include <map>
#include <string>
#include <vector>

#include "check/checks.hpp"
#include "common/args.hpp"
#include "kit/leakage.hpp"

namespace omber::check {

// Median bound of the specification on a netlist kind: 25% plain, 10% extracted
double kit_bound(const std::string& kind);

// Run folder of one cell's kit comparison at every shipped corner of a section, on one model family
std::string kit_run_dir(const std::string& runs, const std::string& cell, const std::string& section,
                        const std::string& family);

struct KitResult {
    std::string kind;      // plain, extracted
    std::string cell;
    std::string corner;
    std::string family;
    std::string models;    // model file and corner or section
    bool compared = false; // false where the kit ships no leakage group for the cell
    std::vector<kit::StateError> errors;  // the solved states only
    kit::Summary summary;
    size_t unsolved = 0;      // states for which ngspice gave no operating point
    size_t gmin_flagged = 0;  // states whose leakage moves by more than the flag when gmin falls tenfold
    double gmin_largest = 0;  // the largest such move, relative
};

// Our nominal states of one cell at a shipped corner against that corner's own kit table
KitResult compare_with_kit(const std::string& library, const std::string& kind, const std::string& cell,
                           const std::string& corner, const std::string& family, const std::string& run_dir);

// Whether a target may carry a cell's leakage: every state of the cell solved at the nearest shipped corner, on
// the leakage corner, and their median within the kind's bound
bool leakage_may_be_written(const KitResult& nearest, double bound);

// Whether every solved state of every cell at a shipped corner, pooled, lies within the bound on the leakage corner;
// an unsolved state or a corner with no compared state fails
bool pooled_leakage_passes(const std::vector<KitResult>& results, const std::string& kind, const std::string& corner,
                           double bound);

struct KitMiss {
    std::string key;     // own:kit_leakage:LIB/KIND/CORNER[/CELL]
    std::string figure;  // "median 31.2%", which the pending row must quote
};

// Cells and corners whose median misses the bound, on the leakage corner
std::vector<KitMiss> kit_misses(const std::string& library, const std::string& kind,
                                const std::vector<KitResult>& results, double bound);

// Problems between the misses and the own:kit_leakage rows of the pending list for this library and kind. A row of a
// shipped corner that this run did not compare is left to the run that does; a row of a corner that the kit does not
// ship is a problem, because no run would ever judge it
std::vector<std::string> compare_kit_misses(const std::vector<PendingRow>& pending, const std::vector<KitMiss>& misses,
                                            const std::string& library, const std::string& kind,
                                            const std::vector<std::string>& compared_corners,
                                            const std::vector<std::string>& shipped_corners);

std::string percent(double fraction);

int kit_command(const Args& args);

}  // namespace omber::check
