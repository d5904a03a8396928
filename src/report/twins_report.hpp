// Twin leakage report
#pragma once

#include <map>
#include <string>
#include <vector>

#include "check/kit_errors.hpp"
#include "common/args.hpp"
#include "kit/leakage.hpp"

namespace omber::report {

struct TwinRuns {
    std::string library;  // hd, hdll
    std::string kind;     // plain, extracted
    std::string dir;      // build/runs/LIBRARY/KIND
};

// Runs of one library; the folder must be LIBRARY/KIND, which names the netlist kind of every run in it
TwinRuns twin_runs(const std::string& library, const std::string& dir);

// Target corners that hd and hdll both have, in hd's order
std::vector<std::string> shared_targets();

// Shared target corners of one run folder's condition (tt_1v80), one for each temperature
std::vector<std::string> condition_corners(const std::string& condition, const std::vector<std::string>& shared);

struct ConditionLeakage {
    std::string run_dir;
    std::string models;  // model file from the deck's title line, or empty where the run has no deck
    std::vector<std::string> pins;
    std::map<std::string, std::vector<kit::OurState>> states;  // corner -> states
    std::map<std::string, std::map<std::string, double>> gmin_flagged;  // corner -> when -> relative move
};

// Nominal leakage of a cell from one condition's leakage-corner run. A row at another supply, or at a temperature
// that gives no corner of the condition, fails
ConditionLeakage read_condition(const TwinRuns& runs, const std::string& cell, const std::string& condition,
                                const std::vector<std::string>& corners);

// Leakage-corner errors of one library's cells, checked against its runs' library and netlist kind
std::vector<check::KitErrorRow> library_errors(const TwinRuns& runs, const std::string& path,
                                               const std::vector<std::string>& cells);

int twins_command(const Args& args);

}  // namespace omber::report
